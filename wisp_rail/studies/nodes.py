"""Wiring capacitance and junction area of each internal node of a cell, from its extracted netlist beside its schematic."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..spice.netlist import Netlist
from . import variants
from .writability import simple_table

SUPPLIES = {"vgnd", "vnb", "vpb", "vpwr", "0"}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)(f?)", re.I)
TO_FF = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


class NodeError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    name: str
    supplies_ff: float
    couplings: dict  # net -> fF
    drawn_area_um2: float
    schematic_area_um2: float

    @property
    def coupled_ff(self):
        return sum(self.couplings.values())

    @property
    def total_ff(self):
        return self.supplies_ff + self.coupled_ff

    @property
    def largest(self):
        """(net, fF) of the greatest coupling, the first net by name among equals; None without any."""
        if not self.couplings:
            return None
        return min(self.couplings.items(), key=lambda item: (-item[1], item[0]))


# netlists

def femtofarads(text, where):
    """A capacitor's value in fF; a plain value is in F."""
    match = VALUE.fullmatch(text)
    if not match:
        raise NodeError(f"{where}: cannot read the value {text!r}")
    value = float(match.group(1)) * TO_FF[match.group(2).lower()]
    if value < 0:
        raise NodeError(f"{where}: negative value {text!r}")
    return value


def capacitor(words, where):
    """(one net, other net, fF) of a capacitor statement."""
    where = f"{where}: {' '.join(words)}"
    if len(words) != 4:
        raise NodeError(f"{where}: give NAME NET NET VALUE")
    one, other = words[1].lower(), words[2].lower()
    if one == other:
        raise NodeError(f"{where}: both ends on {words[1]}")
    return one, other, femtofarads(words[3], where)


def parts(netlist):
    """Kit FETs and capacitors of a netlist's body; any other element fails."""
    fets = list(netlist.fets())
    known = {id(words) for _, words, _, _, _ in fets}
    capacitors = []
    for words in netlist.body:
        if words[0].startswith("."):
            continue
        if words[0][0].lower() == "c":
            capacitors.append(capacitor(words, netlist.path))
        elif id(words) not in known:
            raise NodeError(f"{netlist.path}: {words[0]} is neither a kit FET nor a capacitor")
    return fets, capacitors


def junction(words, key, where):
    # the kit's .option scale reads a plain ad or as in um2, so a value with a scale suffix would mean something else
    found = [word.partition("=")[2] for word in words if word.partition("=")[0].lower() == key]
    if len(found) != 1:
        raise NodeError(f"{where}: {words[0]} gives {key} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise NodeError(f"{where}: {words[0]} has {key}={found[0]}, not a plain area in um2") from None
    if not math.isfinite(value) or value < 0:
        raise NodeError(f"{where}: {words[0]} has {key}={found[0]}")
    return value


def area(fets, node, where):
    """The ad of devices drained at a node and the as of those sourced there, in um2."""
    total = 0.0
    for _, words, drain, _, source in fets:
        for key, net in (("ad", drain), ("as", source)):
            if net == node:
                total += junction(words, key, where)
    return total


def internal(netlist, fets):
    """Nets of a schematic's devices that are not its ports, in order of first appearance."""
    ports = {port.lower() for port in netlist.ports}
    found = [net for _, _, drain, gate, source in fets for net in (drain, gate, source) if net not in ports]
    if not found:
        raise NodeError(f"{netlist.path}: {netlist.cell} has no internal node")
    return list(dict.fromkeys(found))


def measure(extracted_path, schematic_path, cell):
    schematic = Netlist.read(schematic_path, cell)
    extracted = Netlist.read(extracted_path, cell)
    schematic_fets, _ = parts(schematic)
    drawn_fets, capacitors = parts(extracted)
    spelled = {port.lower(): port for port in schematic.ports}
    touched = {net for _, _, drain, gate, source in drawn_fets for net in (drain, gate, source)}
    touched |= {net for one, other, _ in capacitors for net in (one, other)}

    found = []
    for name in internal(schematic, schematic_fets):
        if name not in touched:
            raise NodeError(f"{extracted.path}: no device or capacitor touches {name}, a node of {schematic.path}")
        supplies, couplings = 0.0, {}
        for one, other, value in capacitors:
            if name not in (one, other):
                continue
            far = other if one == name else one
            if far in SUPPLIES:
                supplies += value
            else:
                net = spelled.get(far, far)
                couplings[net] = couplings.get(net, 0.0) + value
        # sums are rounded to 1e-9 so that float noise does not reach the report's figures
        found.append(Node(name, round(supplies, 9), {net: round(value, 9) for net, value in sorted(couplings.items())},
                          round(area(drawn_fets, name, extracted.path), 9),
                          round(area(schematic_fets, name, schematic.path), 9)))
    return found


# report

def table(nodes):
    lines = []
    for node in nodes:
        largest = node.largest
        lines.append((node.name, f"{node.supplies_ff:.2f}", f"{node.coupled_ff:.2f}", f"{node.total_ff:.2f}",
                      f"{largest[0]} {largest[1]:.2f}" if largest else "none",
                      f"{node.drawn_area_um2:.3f}", f"{node.schematic_area_um2:.3f}"))
    return simple_table(("Node", "Supplies fF", "Coupled fF", "Total fF", "Largest coupling", "Area drawn um2",
                         "Area schematic um2"), lines)


def show(found):
    for cell, nodes in found.items():
        print(cell)
        print("\n".join(table(nodes)))
        print()


def measured(args):
    """Each cell's nodes, its drawn variant's schematic written beside them."""
    found = {}
    for cell in [name for name in args.cells.split(",") if name]:
        schematic = Path(args.schematics.format(cell=cell))
        schematic.parent.mkdir(parents=True, exist_ok=True)
        schematic.write_text(variants.netlist(cell, variants.name(*variants.DRAWN)))
        found[cell] = measure(args.extracted.format(cell=cell), schematic, cell)
    if not found:
        raise NodeError("no cell given")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.nodes")
    parser.add_argument("--cells", default=",".join(variants.GATES), help="comma-separated")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice", help="{cell} for the cell's name")
    parser.add_argument("--schematics", default="build/speed/variants/{cell}/gated_one.spice",
                        help="where the drawn variant's schematic is written, {cell} for the cell's name")
    args = parser.parse_args(argv)

    try:
        found = measured(args)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"node report failed: {error}", file=sys.stderr)
        return 1

    show(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())

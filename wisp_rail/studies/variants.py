"""Schematics of the Direct-logic speed study: each hold-high network by each reset stack, for dl_and2_x1 and dl_xor2_x1.

Every device carries the junction areas that the fet PCell draws for it (ad, as, pd, ps), so
that the variants, the drawn one included, are compared on the same terms:

| region of a terminal | length along the channel | shared by |
|---|---|---|
| a stack node, no contact | poly.space | the two devices of the stack |
| a contacted node | two licon.gate_space and a licon | two devices, a neighbour on each side |

A second finger of a reset stack is a second chain beside the first, with stack nodes of its own.

A region of length L under a finger of width w has area w L and perimeter 2 (w + L); a device
takes its share. Each finger is a device of its own, as the layout is extracted.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..pcells.fet import LENGTH, MODELS, bare_length, contacted_length

GATES = ("dl_and2_x1", "dl_xor2_x1")
HOLDS = ("gated", "dual")
STACKS = ("one", "two", "shared")
DRAWN = ("gated", "one")

SET, HOLD, STACK, INVERTER_N, INVERTER_P = 0.52, 0.42, 0.675, 0.52, 0.675
PORTS = ("A0", "A1", "B0", "B1", "Y0", "Y1", "VGND", "VNB", "VPB", "VPWR")
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}

# set networks as drawn: the AND's Y0 takes A0 B1 through the B1 device of Y1, the XOR's B devices serve both rails
SETS = {
    "dl_and2_x1": [("n1", "A1", "q"), ("n0", "A0", "q"), ("q", "B1", "VGND"),
                   ("n0", "A0", "r"), ("n0", "A1", "r"), ("r", "B0", "VGND")],
    "dl_xor2_x1": [("n1", "A1", "q"), ("n0", "A0", "q"), ("q", "B0", "VGND"),
                   ("n1", "A0", "r"), ("n0", "A1", "r"), ("r", "B1", "VGND")],
}

# the non-ratioed hold-high network of each rail below its feedback pFET: the dual of the rail's set
# network under the legal inputs, as (drain, gate, source) from the node g down to VPWR
DUALS = {
    ("dl_and2_x1", "1"): [("g", "A1", "VPWR"), ("g", "B1", "VPWR")],
    ("dl_and2_x1", "0"): [("g", "A1", "e"), ("g", "B0", "e"), ("e", "A0", "VPWR"), ("e", "B0", "d"), ("d", "B1", "VPWR")],
    ("dl_xor2_x1", "1"): [("g", "A1", "d"), ("g", "B0", "d"), ("d", "A0", "VPWR"), ("d", "B1", "VPWR")],
    ("dl_xor2_x1", "0"): [("g", "A0", "d"), ("g", "B0", "d"), ("d", "A1", "VPWR"), ("d", "B1", "VPWR")],
}

ABOUT = {
    "gated": "each node held high by a pFET gated by its rail, which the set network overpowers",
    "dual": "each node held high by its rail's feedback pFET in series with the dual of its set network",
    "one": "a stack of every input per rail, one 0.675 um finger a device",
    "two": "a stack of every input per rail, two 0.675 um fingers a device",
    "shared": "A0 and A1 shared by both rails at two fingers, then B0, B1 and the other rail's output per rail "
              "at one finger; the output device parts the rails once either is set",
}


class VariantError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float


def name(hold, stack):
    return f"{hold}_{stack}"


def parse(text):
    hold, _, stack = text.partition("_")
    if hold not in HOLDS or stack not in STACKS:
        raise VariantError(f"variant {text!r}: give HOLD_STACK with HOLD of {', '.join(HOLDS)} and STACK of {', '.join(STACKS)}")
    return hold, stack


def every():
    return [name(hold, stack) for hold in HOLDS for stack in STACKS]


def devices(gate, hold, stack):
    if gate not in GATES:
        raise VariantError(f"{gate}: the study covers {', '.join(GATES)}")
    if hold not in HOLDS or stack not in STACKS:
        raise VariantError(f"{hold} {stack}: no such variant")
    found = []

    def add(prefix, kind, drain, gate_net, source, w):
        count = sum(1 for one in found if one.kind == kind) + 1
        found.append(Device(f"XM{prefix}{count}", kind, drain, gate_net, source, w))

    def chain(nodes, pins):
        for index, pin in enumerate(pins):
            add("P", "p", nodes[index], pin, nodes[index + 1], STACK)

    for drain, gate_net, source in SETS[gate]:
        add("N", "n", drain, gate_net, source, SET)
    # hold low while the rail is high and any input is still high
    add("N", "n", "n1", "Y1", "h", HOLD)
    add("N", "n", "n0", "Y0", "h", HOLD)
    for pin in ("A0", "A1", "B0", "B1"):
        add("N", "n", "h", pin, "VGND", HOLD)

    # reset
    # a second finger is a second chain beside the first, its stack nodes apart, as a mirrored row draws it
    if stack in ("one", "two"):
        for rail in "10":
            for copy in ("", "2")[:1 if stack == "one" else 2]:
                chain([f"n{rail}", f"p{rail}a{copy}", f"p{rail}b{copy}", f"p{rail}c{copy}", "VPWR"], ("A0", "A1", "B0", "B1"))
    else:
        for copy in ("", "2"):
            chain(["s", f"t{copy}", "VPWR"], ("A1", "A0"))
        for rail, other in (("1", "0"), ("0", "1")):
            chain([f"n{rail}", f"p{rail}a", f"p{rail}b", "s"], (f"Y{other}", "B0", "B1"))

    # hold high while the rail is low
    for rail in "10":
        if hold == "gated":
            add("P", "p", f"n{rail}", f"Y{rail}", "VPWR", HOLD)
        else:
            add("P", "p", f"n{rail}", f"Y{rail}", f"g{rail}", HOLD)
            for drain, gate_net, source in DUALS[gate, rail]:
                local = {"g": f"g{rail}", "d": f"d{rail}", "e": f"e{rail}"}
                add("P", "p", local.get(drain, drain), gate_net, local.get(source, source), HOLD)

    # output inverters
    for rail in "10":
        add("N", "n", f"Y{rail}", f"n{rail}", "VGND", INVERTER_N)
        add("P", "p", f"Y{rail}", f"n{rail}", "VPWR", INVERTER_P)
    return found


def junctions(found):
    """(ad, as, pd, ps) of each device, by the rule in the module's text."""
    terminals = {}
    gated = set()
    for device in found:
        gated.add(device.gate)
        for net in (device.drain, device.source):
            terminals.setdefault((device.kind, net), []).append(device)
    shares = {}
    for device in found:
        for side, net in (("d", device.drain), ("s", device.source)):
            on = terminals[device.kind, net]
            bare = net not in SUPPLIES and net not in PORTS and net not in gated and len(on) == 2
            length = bare_length() if bare else contacted_length()
            shares[device.name, side] = (round(device.w * length / 2, 5), round(device.w + length, 5))
    return {device.name: (shares[device.name, "d"][0], shares[device.name, "s"][0],
                          shares[device.name, "d"][1], shares[device.name, "s"][1]) for device in found}


def netlist(gate, variant):
    hold, stack = parse(variant)
    found = devices(gate, hold, stack)
    areas = junctions(found)
    lines = [f"* {gate}, variant {variant}: written by `python -m wisp_rail.studies.variants`",
             f"* hold high: {ABOUT[hold]}",
             f"* reset: {ABOUT[stack]}",
             f"* {len(found)} transistors", "",
             f".subckt {gate} {' '.join(PORTS)}"]
    for device in found:
        ad, as_, pd, ps = areas[device.name]
        body = "VNB" if device.kind == "n" else "VPB"
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {body} {MODELS[device.kind]} "
                     f"w={device.w:g} l={LENGTH:g} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
    return "\n".join(lines + [f".ends {gate}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.variants")
    parser.add_argument("--to", default="build/speed/variants", help="folder; writes GATE/VARIANT.spice")
    args = parser.parse_args(argv)
    for gate in GATES:
        for variant in every():
            path = Path(args.to) / gate / f"{variant}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(netlist(gate, variant))
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

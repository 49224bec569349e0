"""Switch-level check of each cell's schematic: every node that holds state or drives a gate is driven or held."""

import argparse
import sys
from itertools import product

from .. import library
from ..spice.logic import LogicError, evaluate
from ..spice.netlist import Netlist, NetlistError, parse_netlists

SUPPLIES = {"vgnd": 0, "vnb": 0, "vpwr": 1, "vpb": 1}
SHOWN = 5


class UndecidedError(RuntimeError):
    pass


# netlist

def channels(netlist):
    """Each net's FET channels as (device, n or p, gate, net at the other end); any other statement fails."""
    devices = list(netlist.fets())
    parsed = {id(words) for _, words, _, _, _ in devices}
    for words in netlist.body:
        if id(words) not in parsed:
            raise UndecidedError(f"{netlist.path}: cannot parse {' '.join(words)!r}")
    found = {}
    for kind, words, drain, gate, source in devices:
        found.setdefault(drain, []).append((words[0], kind, gate, source))
        found.setdefault(source, []).append((words[0], kind, gate, drain))
    return found


def gates(by_net):
    return {(device, gate) for devices in by_net.values() for device, _, gate, _ in devices}


def paths(start, by_net, blocked, conducts):
    """Every chain of conducting channels from start to a supply, as (supply, devices), passing no blocked net."""
    found = []

    def walk(net, trail, seen):
        for device, kind, gate, other in by_net.get(net, ()):
            if other in seen or not conducts(kind, gate):
                continue
            step = trail + ((device, kind, gate),)
            if other in SUPPLIES:
                found.append((other, step))
            elif other not in blocked:
                walk(other, step, seen | {other})

    walk(start, (), {start})
    return found


def conducting(values):
    return lambda kind, gate: values[gate] == (1 if kind == "n" else 0)


def described(found):
    if not found:
        return "nothing"
    return ", ".join(f"{supply.upper()} through {' '.join(device for device, _, _ in trail)}" for supply, trail in found)


def levels(values):
    return " ".join(f"{name}={value}" for name, value in values.items())


# sequential cells

def states(cell):
    """Reachable (inputs, outputs) states from every input low, and the moments after each input change."""
    def legal(inputs):
        return not cell.legal or evaluate(cell.legal, dict(zip(cell.inputs, inputs)))

    def follow(inputs, outputs):
        values = dict(zip(cell.inputs + cell.outputs, inputs + outputs))
        result = []
        for rail, old in zip(cell.outputs, outputs):
            rises, falls = evaluate(cell.set[rail], values), evaluate(cell.reset[rail], values)
            if rises and falls:
                raise UndecidedError(f"{cell.name}: {rail} is set and reset at once at {levels(values)}")
            result.append(1 if rises else 0 if falls else old)
        return tuple(result)

    start = (tuple(0 for _ in cell.inputs), tuple(0 for _ in cell.outputs))
    if not legal(start[0]):
        raise UndecidedError(f"{cell.name}: every input low is not legal")
    checked = {start: False}
    queue = [start]
    while queue:
        inputs, outputs = queue.pop(0)
        for index in range(len(inputs)):
            changed = inputs[:index] + (1 - inputs[index],) + inputs[index + 1:]
            if not legal(changed):
                continue
            checked.setdefault((changed, outputs), True)
            after = (changed, follow(changed, outputs))
            if checked.get(after) is not False:
                checked[after] = False
                queue.append(after)
    return checked


def sequential(cell, netlist, by_net):
    nodes = {rail: netlist.inverter(rail)[0] for rail in cell.outputs}
    if len(set(nodes.values())) != len(nodes):
        raise UndecidedError(f"{netlist.path}: two rails are driven from one node")
    known = {pin.lower() for pin in cell.inputs + cell.outputs} | set(nodes.values()) | set(SUPPLIES)
    for device, gate in sorted(gates(by_net)):
        if gate not in known:
            raise UndecidedError(f"{netlist.path}: {device} is gated by {gate}, whose value cannot be known")
    blocked = {port.lower() for port in cell.ports} | set(nodes.values())

    results = {rail: (nodes[rail], []) for rail in cell.outputs}
    checked = states(cell)
    for (inputs, outputs), moment in checked.items():
        pins = dict(zip(cell.inputs, inputs))
        rails = dict(zip(cell.outputs, outputs))
        expressions = {**pins, **rails}
        values = {**SUPPLIES, **{pin.lower(): level for pin, level in expressions.items()}}
        values.update({nodes[rail]: 1 - level for rail, level in rails.items()})
        for rail, node in nodes.items():
            value = values[node]
            if evaluate(cell.set[rail], expressions):
                target, aim = 0, "set to 0"
            elif evaluate(cell.reset[rail], expressions):
                target, aim = 1, "reset to 1"
            else:
                target, aim = value, f"held at {value}"
            found = paths(node, by_net, blocked - {node}, conducting(values))
            driving = [path for path in found if SUPPLIES[path[0]] == target]
            opposing = [path for path in found if SUPPLIES[path[0]] != target]

            # a set network may overpower a hold-high pFET gated by the rail itself, as the writability study
            # sizes that fight; any other opposing path fails
            fought = target == 0 and value == 1 and all(
                any(kind == "p" and gate == rail.lower() for _, kind, gate in trail) for _, trail in opposing)
            if driving and (not opposing or fought):
                continue
            supply, other = ("VPWR", "VGND") if target else ("VGND", "VPWR")
            fault = f"{other} opposes it" if driving else f"no path to {supply}"
            when = " just after an input change" if moment else ""
            results[rail][1].append(f"{node} at {levels(pins)}, {levels(rails)}{when}: node {value}, {aim}; "
                                    f"{fault}; conducting: {described(found)}")
    return [(f"{node} ({rail})", len(checked), faults) for rail, (node, faults) in results.items()]


# combinational cells

def combinational(cell, netlist, by_net):
    names = {pin.lower(): pin for pin in cell.ports}
    known = set(SUPPLIES) | {pin.lower() for pin in cell.inputs}
    targets = ({gate for _, gate in gates(by_net)} | {pin.lower() for pin in cell.outputs}) - known
    blocked = set(names) | targets
    regions = {net: {gate for _, trail in paths(net, by_net, blocked - {net}, lambda kind, gate: True)
                     for _, _, gate in trail} for net in targets}

    # resolve nets in order from the inputs
    order = []
    while len(order) < len(targets):
        ready = sorted(net for net in targets - set(order) if regions[net] <= known | set(order))
        if not ready:
            rest = sorted(targets - set(order))
            raise UndecidedError(f"{netlist.path}: cannot order {', '.join(rest)}, each gated by a net not yet known")
        order += ready

    results = {net: [0, []] for net in order}
    every = (dict(zip(cell.inputs, inputs)) for inputs in product((0, 1), repeat=len(cell.inputs)))
    legal = [pins for pins in every if not cell.legal or evaluate(cell.legal, pins)]
    if not legal:
        raise UndecidedError(f"{cell.name}: no input state is legal")
    for pins in legal:
        values = {**SUPPLIES, **{pin.lower(): level for pin, level in pins.items()}}
        for net in order:
            values[net] = None
            if any(values[gate] is None for gate in regions[net]):
                continue
            found = paths(net, by_net, blocked - {net}, conducting(values))
            supplies = {SUPPLIES[supply] for supply, _ in found}
            results[net][0] += 1
            if len(supplies) == 1:
                values[net] = supplies.pop()
            else:
                fault = "conducts to both supplies" if supplies else "conducts to neither supply"
                results[net][1].append(f"{names.get(net, net)} at {levels(pins)}: {fault}; conducting: {described(found)}")
        for output in cell.outputs:
            expected = evaluate(cell.function[output], pins)
            if values[output.lower()] not in (None, expected):
                results[output.lower()][1].append(
                    f"{output} at {levels(pins)}: {values[output.lower()]}, where the function gives {expected}")
    return [(names.get(net, net), count, faults) for net, (count, faults) in results.items()]


def check(cell, path):
    """(node, cases checked, violations) of every node of a cell; raises when the check cannot run."""
    netlist = Netlist.read(path, cell.name)
    if [port.lower() for port in netlist.ports] != [port.lower() for port in cell.ports]:
        raise UndecidedError(f"{path}: ports {' '.join(netlist.ports)}, where {cell.name} has {' '.join(cell.ports)}")
    by_net = channels(netlist)
    if cell.set and cell.function:
        raise UndecidedError(f"{cell.name}: some rails hold state and some follow a function")
    if cell.set:
        return sequential(cell, netlist, by_net)
    if cell.function:
        return combinational(cell, netlist, by_net)
    raise UndecidedError(f"{cell.name}: no state-holding node and no function")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.switchlevel")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    parser.add_argument("--netlists", default="cells/{cell}.spice", help="schematic of each cell, {cell} for its name")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH", help="one cell's own schematic")
    args = parser.parse_args(argv)
    names = args.cells or list(library.CELLS)
    unknown = [name for name in names if name not in library.CELLS]
    if unknown:
        print(f"switchlevel: {', '.join(unknown)} is no cell of the library", file=sys.stderr)
        return 1
    try:
        netlists = parse_netlists(args.netlists, args.netlist, names)
    except NetlistError as error:
        print(f"switchlevel: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name in names:
        try:
            rows = check(library.CELLS[name], netlists[name])
        except (NetlistError, LogicError, UndecidedError, OSError) as error:
            print(f"{name}: cannot decide: {error}", file=sys.stderr)
            failed += 1
            continue
        faults = [fault for _, _, found in rows for fault in found]
        for node, count, found in rows:
            verdict = f"{len(found)} violation{'s' if len(found) > 1 else ''}" if found else "pass"
            print(f"{name} {node}: {count} cases, {verdict}")
        for fault in faults[:SHOWN]:
            print(f"  {fault}")
        if len(faults) > SHOWN:
            print(f"  and {len(faults) - SHOWN} more")
        failed += bool(faults)
    print(f"{len(names) - failed} of {len(names)} cells pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

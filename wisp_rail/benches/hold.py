"""python -m wisp_rail.benches.hold write benches/hold.sp | post [--folder DIR]"""

import math
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..spice.logic import evaluate
from ..spice.measure import MeasureError, Waveform, held, window
from ..spice.netlist import Netlist, NetlistError
from . import command, fourphase
from .dualrail import MODELS

COMMAND = "python -m wisp_rail.benches.hold write benches/hold.sp"
WAVEFORM = "hold.txt"
RAMP_PS = 100
LEAD_NS = 1.0
GAP_NS = 2.0
HOLD_START_NS = 10.0
HOLD_US = 100.0
MAX_STEP_NS = 10
COUPLING_FF = 1
# the aggressor swings rail to rail with an edge every AGGRESSOR_US through the hold
AGGRESSOR_US = 5.0
AGGRESSOR_EDGE_PS = 100
# share of VPWR by which a supply or a driven input may stray from its level
SUPPLY_SHARE = 0.01


# reachable states

def groups(cell):
    """Dual-rail pairs NAME0 NAME1 as one group each, every other input alone."""
    found, taken = [], set()
    for pin in cell.inputs:
        if pin in taken:
            continue
        stem = pin[:-1]
        pair = (stem + "0", stem + "1")
        if pin[-1:] in "01" and all(other in cell.inputs for other in pair):
            found.append(pair)
            taken.update(pair)
        else:
            found.append((pin,))
            taken.add(pin)
    return found


def settle(cell, high, outputs):
    values = {pin: int(pin in high) for pin in cell.inputs}
    settled = []
    for rail, old in zip(cell.outputs, outputs):
        if evaluate(cell.set[rail], values):
            settled.append(1)
        elif evaluate(cell.reset[rail], values):
            settled.append(0)
        else:
            settled.append(old)
    return tuple(settled)


def moves(cell, high, outputs):
    """Four-phase input events: a group at the spacer arrives while every output is low,
    an arrived rail returns while an output is high."""
    found = []
    for group in groups(cell):
        arrived = [pin for pin in group if pin in high]
        if not arrived and not any(outputs):
            found += [(pin, True) for pin in group]
        if arrived and any(outputs):
            found += [(pin, False) for pin in arrived]
    return found


@dataclass(frozen=True)
class State:
    cell: str
    high: tuple
    outputs: tuple
    events: tuple
    held: tuple

    def label(self):
        steps = [f"{pin} {'up' if rising else 'down'}" for pin, rising in self.events]
        return ", ".join(steps)

    def level(self, rail):
        return self.outputs[library.CELLS[self.cell].outputs.index(rail)]


def states(cell):
    """Every reachable state in which some rail holds, with the events that reach it from the spacer."""
    start = (frozenset(), tuple(0 for _ in cell.outputs))
    paths = {start: ()}
    queue = deque([start])
    while queue:
        high, outputs = queue.popleft()
        for pin, rising in moves(cell, high, outputs):
            after = high | {pin} if rising else high - {pin}
            if cell.legal and not evaluate(cell.legal, {name: int(name in after) for name in cell.inputs}):
                continue
            state = (after, settle(cell, after, outputs))
            if state not in paths:
                paths[state] = paths[(high, outputs)] + ((pin, rising),)
                queue.append(state)
    found = []
    for (high, outputs), events in paths.items():
        values = {pin: int(pin in high) for pin in cell.inputs}
        held = tuple(rail for rail in cell.outputs
                     if not evaluate(cell.set[rail], values) and not evaluate(cell.reset[rail], values))
        if held:
            found.append(State(cell.name, tuple(pin for pin in cell.inputs if pin in high), outputs, events, held))
    if not found:
        raise MeasureError(f"{cell.name}: no reachable state holds a rail")
    return sorted(found, key=lambda state: (len(state.events), state.events))


def cells(only=None):
    found = [cell for cell in library.CELLS.values() if cell.sequential]
    if only is None:
        return found
    unknown = set(only) - {cell.name for cell in found}
    if unknown:
        raise MeasureError(f"{', '.join(sorted(unknown))}: no state-holding cell of the library")
    return [cell for cell in found if cell.name in only]


def plan(only=None):
    """(instance, state) of every hold, in deck order."""
    found = []
    for cell in cells(only):
        for number, state in enumerate(states(cell), 1):
            found.append((f"{cell.name}_{number}", state))
    return found


def nodes(netlist_paths=None, only=None):
    """The internal node behind each rail's output inverter, from the schematic or the given netlists."""
    found = {}
    for cell in cells(only):
        path = (netlist_paths or {}).get(cell.name, f"cells/{cell.name}.spice")
        try:
            netlist = Netlist.read(path, cell.name)
            found[cell.name] = {rail: netlist.inverter(rail)[0] for rail in cell.outputs}
        except NetlistError as error:
            raise MeasureError(str(error)) from None
    return found


# deck

def hold_start():
    return HOLD_START_NS * 1e-9


def stop():
    return hold_start() + HOLD_US * 1e-6


def ns(seconds):
    return f"{seconds * 1e9:.4f}".rstrip("0").rstrip(".") + "n"


def event_time(index):
    return (LEAD_NS + index * GAP_NS) * 1e-9


def ramp(state, pin):
    points, level = ["0 0"], 0
    for index, (name, rising) in enumerate(state.events):
        if name != pin:
            continue
        moment = event_time(index)
        after = "{vdd}" if rising else "0"
        points += [f"{ns(moment)} {'{vdd}' if level else '0'}", f"{ns(moment + RAMP_PS * 1e-12)} {after}"]
        level = int(rising)
    return f"pwl({' '.join(points)})"


def net(instance, pin):
    return f"{instance}_{pin.lower()}"


def instance_lines(instance, state):
    cell = library.CELLS[state.cell]
    held = ", ".join(f"{rail} held {'high' if state.level(rail) else 'low'}" for rail in state.held)
    lines = [f"* {instance}: {state.label()}; {held}"]
    for pin in cell.inputs:
        lines.append(f"v_{net(instance, pin)} {net(instance, pin)} 0 {ramp(state, pin)}")
    supplies = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    ports = [supplies.get(pin) or net(instance, pin) for pin in cell.ports]
    lines.append(f"x{instance} {' '.join(ports)} {cell.name}")
    for rail in state.held:
        lines.append(f"c_{net(instance, rail)} {net(instance, rail)} aggressor {COUPLING_FF}f")
    return lines + [""]


def vectors(held_nodes, only=None):
    names = ["v(vpwr)", "v(aggressor)"]
    for instance, state in plan(only):
        cell = library.CELLS[state.cell]
        names += [f"v({net(instance, pin)})" for pin in cell.inputs]
        for rail in state.held:
            names += [f"v({net(instance, rail)})", f"v(x{instance}.{held_nodes[state.cell][rail]})"]
    return names


def aggressor():
    edge = AGGRESSOR_EDGE_PS * 1e-12
    period = 2 * AGGRESSOR_US * 1e-6
    return (f"pulse(0 {{vdd}} {ns(hold_start() + AGGRESSOR_US * 1e-6 / 2)} {AGGRESSOR_EDGE_PS}p {AGGRESSOR_EDGE_PS}p "
            f"{ns(AGGRESSOR_US * 1e-6 - edge)} {ns(period)})")


def deck(header=None, only=None):
    """The bench; header replaces the lines that a run by hand needs, only narrows it to some cells."""
    held_nodes = nodes(only=only)
    every = plan(only)
    names = ", ".join(cell.name for cell in cells(only))
    lines = [
        f"hold: {names} held {HOLD_US:g} us from every reachable state that holds a rail",
        f"* written by `{COMMAND}`; change the generator, not this deck",
        f"* input ramps {RAMP_PS} ps from ideal sources, one event every {GAP_NS:g} ns from {LEAD_NS:g} ns; "
        f"every input still from {HOLD_START_NS:g} ns",
        f"* each held rail is unloaded but for {COUPLING_FF} fF to an aggressor that swings rail to rail "
        f"every {AGGRESSOR_US:g} us with {AGGRESSOR_EDGE_PS} ps edges",
        f"* time step at most {MAX_STEP_NS} ns, shortened by the simulator at every edge",
        "",
    ]
    if header is None:
        lines += ["* models and our cells for a run by hand; signoff drops these and supplies its own",
                  f'.lib "{MODELS}" tt']
        lines += [f'.include "../cells/{cell.name}.spice"' for cell in cells(only)]
        lines += [".param vdd=1.8"]
    else:
        lines += header
    lines += ["", "vpwr vpwr 0 {vdd}", f"vaggressor aggressor 0 {aggressor()}", ""]
    for instance, state in every:
        lines += instance_lines(instance, state)
    # klu: this deck is wide and sparse, where KLU takes about a third less time than the default solver.
    # trtol=1: at the default, a node that loses its state regenerates within one 10 ns step, and the
    # solution found after that step had flipped the other rail as well in a planted copy
    lines += [
        ".option method=gear klu trtol=1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP_NS}n {ns(stop())} 0 {MAX_STEP_NS}n",
        f"wrdata {WAVEFORM} {' '.join(vectors(held_nodes, only))}",
        f"echo input_ramp_ps = {RAMP_PS}",
        f"echo max_step_ns = {MAX_STEP_NS}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# figures

@dataclass(frozen=True)
class Hold:
    instance: str
    state: State
    rail: str
    end_pct: float
    worst_pct: float
    node_pct: float


def check_aggressor(waveform, vdd):
    """The aggressor swings through the whole hold, or the bench is older than its plan."""
    edges = int(HOLD_US / AGGRESSOR_US)
    rises = falls = 0
    after = hold_start()
    while True:
        moment = fourphase.crossing(waveform, "aggressor", 0.5 * vdd, rises == falls, after, stop())
        if moment is None:
            break
        rises, falls = (rises + 1, falls) if rises == falls else (rises, falls + 1)
        after = moment + 1e-12
    if rises + falls < edges:
        raise MeasureError(f"{waveform.source}: the aggressor has {rises + falls} edges in the hold, not {edges}")


def judge(waveform, instance, state, node, vdd):
    cell = library.CELLS[state.cell]
    start, end = hold_start(), stop()
    for pin in cell.inputs:
        held(waveform, net(instance, pin), vdd if pin in state.high else 0.0, start, end, SUPPLY_SHARE * vdd)
    found = []
    for rail in state.held:
        target = vdd * state.level(rail)
        name, inner = net(instance, rail), f"x{instance}.{node[rail]}"
        during = [abs(value - target) for value in window(waveform, name, start, end)]
        node_target = vdd - target
        found.append(Hold(instance, state, rail, 100 * abs(waveform.at(name, end) - target) / vdd,
                          100 * max(during) / vdd, 100 * abs(waveform.at(inner, end) - node_target) / vdd))
    return found


def holds(folder, vdd, held_nodes=None, only=None):
    """Every held rail of every instance, from the waveform in folder."""
    waveform = Waveform.read(Path(folder) / WAVEFORM)
    if waveform.time[-1] < stop() * (1 - 1e-6):
        raise MeasureError(f"{waveform.source}: the run ends at {waveform.time[-1] * 1e6:.4g} us, "
                           f"before the hold ends at {stop() * 1e6:.4g} us")
    held(waveform, "vpwr", vdd, 0.0, stop(), SUPPLY_SHARE * vdd)
    check_aggressor(waveform, vdd)
    held_nodes = held_nodes or nodes(only=only)
    found = []
    for instance, state in plan(only):
        found += judge(waveform, instance, state, held_nodes[state.cell], vdd)
    return found


def worst(found, key):
    if not found:
        raise MeasureError("no held rail was measured")
    for one in found:
        if not math.isfinite(key(one)):
            raise MeasureError(f"{one.instance} {one.rail}: a figure is {key(one)}")
    return max(found, key=key)


def figures(found, only=None):
    by_cell = {}
    for one in found:
        by_cell.setdefault(one.state.cell, []).append(one)
    values = {}
    for cell in cells(only):
        if cell.name not in by_cell:
            raise MeasureError(f"{cell.name}: no held rail was measured")
        group = by_cell[cell.name]
        values[f"{cell.name}_droop_pct"] = worst(group, lambda one: one.end_pct).end_pct
        values[f"{cell.name}_worst_pct"] = worst(group, lambda one: one.worst_pct).worst_pct
        values[f"{cell.name}_node_pct"] = worst(group, lambda one: one.node_pct).node_pct
    return values


def measure(folder, vdd):
    return figures(holds(folder, vdd))


def written(name, value):
    return f"{name} = {value:.3f}"


def main(argv=None):
    return command.main("hold", deck, measure, written, argv)


if __name__ == "__main__":
    sys.exit(main())

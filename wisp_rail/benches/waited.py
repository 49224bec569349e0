"""python -m wisp_rail.benches.waited CELL

The B0 and B1 return delays of a Direct-logic gate against the committed Liberty of the corner, from
three side states: right after the characteriser's walk, which leaves the measured edge 0.5 ns after
its last edge (walked), HOLD_NS after the walk (held), and from the side state's operating point with
the outputs pulled to their levels until the release, which is the state after an unbounded wait
(settled). signoff runs it once a corner, with the header and the extracted netlist of the cell."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..characterise import conditions as cond
from ..characterise.logic import Machine, arcs
from ..spice.measure import MeasureError, Waveform
from ..spice.ngspice import environment, prepare
from ..views import figures
from .command import corner_vdd

CELLS = ("dl_and2_x1", "dl_xor2_x1")
RELATED = ("B0", "B1")
HOLD_NS = 300.0
# table points by index: the held runs at the least slew and load, where the internal delay weighs most;
# the walked and settled runs there, at the middle and at the greatest
HELD_POINTS = ((0, 0),)
WALKED_POINTS = SETTLED_POINTS = ((0, 0), (2, 2), (4, 4))
# the held and settled runs; a walked run takes the characteriser's step for its load
MAX_STEP_PS = 10
# the settled runs: outputs pulled to their levels through the operating point, released, then the edge
PULL_SIEMENS = 0.01
PULL_RELEASE_NS = 0.2
SETTLED_EDGE_NS = 0.5
ALLOWED_PCT = 5.0
ALLOWED_PS = 2.0
LIBRARY = "lib/{library}.lib"
DONE = "waited complete"


@dataclass(frozen=True)
class Case:
    """One measured return edge from one side state."""
    arc: object
    event: object
    slew: int
    load: int
    kind: str

    @property
    def slew_ns(self):
        return cond.TABLES[1].slews[self.slew]

    @property
    def load_pf(self):
        return cond.TABLES[1].loads[self.load]

    @property
    def entry(self):
        """The table entry whose delay the case gives, for the slowest side state."""
        return self.arc.pin, self.arc.output, self.slew, self.load, self.kind


def returns(machine):
    """The cell's return arcs whose related pin is B0 or B1."""
    found = [arc for arc in arcs(machine) if arc.pin in RELATED and not arc.rising and not arc.output_rising]
    if not found:
        raise MeasureError(f"{machine.cell.name} has no return arc from {' or '.join(RELATED)}")
    return found


def cases(machine):
    found = []
    for arc in returns(machine):
        for event in arc.events:
            found += [Case(arc, event, slew, load, "walked") for slew, load in WALKED_POINTS]
            found += [Case(arc, event, slew, load, "held") for slew, load in HELD_POINTS]
            found += [Case(arc, event, slew, load, "settled") for slew, load in SETTLED_POINTS]
    return found


def timeline(machine, case):
    """Each input's (seconds, level 0 or 1) corners, and the time at which the measured edge starts."""
    event = case.event
    if case.kind == "settled":
        levels = dict(zip(machine.inputs, event.before.inputs))
        points = {pin: [(0.0, levels[pin])] for pin in machine.inputs}
        moment = SETTLED_EDGE_NS
    else:
        levels = dict(zip(machine.inputs, machine.start().inputs))
        points = {pin: [(0.0, levels[pin])] for pin in machine.inputs}
        settle = cond.SETTLE_NS + cond.SETTLE_NS_PER_PF * case.load_pf
        walk = machine.walks()[event.before]
        if not walk:
            raise MeasureError(f"{machine.cell.name}: no walk reaches the side state of {event.pin}")
        moment = cond.LEAD_NS
        for index, step in enumerate(walk):
            length = cond.ramp(cond.WALK_SLEW_NS)
            points[step.pin] += [(moment * 1e-9, int(not step.rising)), ((moment + length) * 1e-9, int(step.rising))]
            moved = step.before.outputs != step.after.outputs
            held = case.kind == "held" and index == len(walk) - 1
            moment += length + (HOLD_NS if held else settle if moved else cond.WALK_QUIET_NS)
    length = cond.ramp(case.slew_ns)
    points[event.pin] += [(moment * 1e-9, int(not event.rising)), ((moment + length) * 1e-9, int(event.rising))]
    return points, moment * 1e-9


def stop(machine, case):
    _, edge = timeline(machine, case)
    return edge + (cond.ramp(case.slew_ns) + cond.SETTLE_NS + cond.SETTLE_NS_PER_PF * case.load_pf) * 1e-9


def step_ps(case):
    return cond.max_step_ps(case.load_pf) if case.kind == "walked" else MAX_STEP_PS


def pwl(points, vdd):
    return " ".join(f"{moment:.6e} {level * vdd:.6g}" for moment, level in points)


def deck(machine, header, netlist, vdd):
    cell = machine.cell
    every = cases(machine)
    release = PULL_RELEASE_NS * 1e-9
    lines = [
        f"* waited: {cell.name}, the {' and '.join(RELATED)} return edges right after the walk, after a wait of "
        f"{HOLD_NS:g} ns and from the settled side state",
        f".include \"{header}\"",
        f".include \"{netlist}\"",
    ]
    lines += [f"v_{name.lower()} {name} 0 {volts}" for name, volts in
              {"VPWR": vdd, "VPB": vdd, "VGND": 0, "VNB": 0}.items()]
    lines += [f"v_{pin.lower()} {pin} 0 pwl(0 0)" for pin in cell.inputs]
    lines.append("v_pull pull 0 pwl(0 0)")
    for pin in cell.outputs:
        lines.append(f"c_{pin.lower()} {pin} 0 1f")
        lines.append(f"v_level_{pin.lower()} level_{pin.lower()} 0 0")
        lines.append(f"b_pull_{pin.lower()} {pin} 0 i={PULL_SIEMENS:g}*v(pull)*(v({pin})-v(level_{pin.lower()}))")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    vectors = " ".join(f"v({pin.lower()})" for pin in cell.inputs + cell.outputs)
    lines += [".option method=gear", ".control", "set wr_singlescale", "set wr_vecnames"]
    for number, case in enumerate(every, 1):
        points, _ = timeline(machine, case)
        for pin in cell.inputs:
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ {pwl(points[pin], vdd)} ]")
        for pin in cell.outputs:
            lines.append(f"alter c_{pin.lower()} = {case.load_pf * 1e-12:.6e}")
        pulled = [(0.0, 1), (release / 2, 1), (release, 0)] if case.kind == "settled" else [(0.0, 0)]
        lines.append(f"alter @v_pull[pwl] = [ {pwl(pulled, 1)} ]")
        for pin, value in zip(cell.outputs, case.event.before.outputs):
            lines.append(f"alter v_level_{pin.lower()} = {value * vdd:.6g}")
        step = step_ps(case) * 1e-12
        lines.append(f"tran {step:.3e} {stop(machine, case):.6e} 0 {step:.3e}")
        lines.append(f"wrdata w{number:03d}.txt {vectors}")
        lines.append("destroy all")
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# figures

def error_pct(table_ps, simulated_ps):
    """The table's distance from ngspice in % of ngspice; 0 within the 2 ps allowance."""
    if simulated_ps <= 0:
        raise MeasureError(f"a simulated delay of {simulated_ps:.4g} ps")
    if abs(table_ps - simulated_ps) <= ALLOWED_PS:
        return 0.0
    return abs(table_ps - simulated_ps) / simulated_ps * 100


def worst(values, what):
    if not values:
        raise MeasureError(f"no {what} was measured")
    return max(values)


def table_delay(found, case, where):
    """The table's delay in ps at the case's point."""
    arc = case.arc
    matches = [one for one in found.arcs
               if one.pin == arc.pin and one.output == arc.output and one.edge == "fall" and one.output_edge == "fall"]
    if len(matches) != 1:
        raise MeasureError(f"{where}: {len(matches)} falling arcs from {arc.pin} to {arc.output}, not one")
    grid = matches[0].delay
    if len(grid.slews) <= case.slew or len(grid.loads) <= case.load:
        raise MeasureError(f"{where}: the table of {arc.pin} to {arc.output} has no point {case.slew}, {case.load}")
    grid_slew, grid_load = grid.slews[case.slew], grid.loads[case.load]
    if abs(grid_slew - case.slew_ns) > 1e-9 or abs(grid_load - case.load_pf) > 1e-9:
        raise MeasureError(f"{where}: the table's point is {grid_slew} ns, {grid_load} pF, not "
                           f"{case.slew_ns} ns, {case.load_pf} pF")
    return grid.at(case.slew, case.load) * 1e3


def simulated(waveform, machine, case, vdd):
    _, edge = timeline(machine, case)
    held = waveform.at(case.arc.output, edge)
    if abs(held - vdd) > 0.1 * vdd:
        raise MeasureError(f"{waveform.source}: {case.arc.output} is at {held:.3g} V before the edge, not held high")
    start = waveform.crossing(case.event.pin, vdd / 2, False, edge)
    end = waveform.crossing(case.arc.output, vdd / 2, False, edge)
    return (end - start) * 1e12


def liberty(corner):
    if corner not in cond.CORNERS:
        raise MeasureError(f"the corner is {corner!r}, not one of {', '.join(cond.CORNERS)}")
    path = Path(LIBRARY.format(library=cond.CORNERS[corner].library))
    if not path.is_file():
        raise MeasureError(f"no Liberty {path}")
    try:
        return figures.read(path)
    except figures.FiguresError as error:
        raise MeasureError(str(error)) from error


def compared(machine, found_library, folder, vdd):
    """(case, table ps, ngspice ps) for each table entry, ngspice's of the slowest side state that its when allows."""
    try:
        found = figures.collect(machine.cell, found_library)
    except figures.FiguresError as error:
        raise MeasureError(str(error)) from error
    slowest = {}
    for number, case in enumerate(cases(machine), 1):
        value = simulated(Waveform.read(Path(folder) / f"w{number:03d}.txt"), machine, case, vdd)
        if case.entry not in slowest or value > slowest[case.entry][1]:
            slowest[case.entry] = (case, value)
    where = f"{found_library.path} {machine.cell.name}"
    return [(case, table_delay(found, case, where), value) for case, value in slowest.values()]


def measure(folder, name, vdd, corner):
    if name not in CELLS:
        raise MeasureError(f"{name} is not one of {', '.join(CELLS)}")
    machine = Machine(library.CELLS[name])
    found_library = liberty(corner)
    if abs(found_library.voltage - vdd) > 1e-6:
        raise MeasureError(f"{found_library.path} is at {found_library.voltage:g} V, the run at {vdd:g} V")
    errors = {"walked": [], "held": [], "settled": []}
    for case, table_ps, simulated_ps in compared(machine, found_library, folder, vdd):
        errors[case.kind].append(error_pct(table_ps, simulated_ps))
    result = {f"{name}_return_{kind}_pct": worst(values, f"{kind} return delay of {name}") for kind, values in errors.items()}
    result[f"{name}_return_waited_pct"] = max(result[f"{name}_return_held_pct"], result[f"{name}_return_settled_pct"])
    return result


def simulate(folder, name, vdd):
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    for key, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not Path(path).is_file():
            raise MeasureError(f"{key} names no file ({path!r})")
    if name not in CELLS:
        raise MeasureError(f"{name} is not one of {', '.join(CELLS)}")
    machine = Machine(library.CELLS[name])
    runs = Path(folder) / "runs"
    prepare(runs, deck(machine, Path(header).resolve(), Path(netlist).resolve(), vdd))
    log = runs / "ngspice.log"
    with open(log, "w") as output:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=runs, stdout=output, stderr=subprocess.STDOUT,
                                 env=environment())
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if process.returncode != 0 or errors or DONE not in text:
        raise MeasureError(f"ngspice failed on {runs / 'deck.sp'}: {errors[0].strip() if errors else 'see ' + str(log)}")
    return runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    name = argv[0]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        vdd = corner_vdd()
        runs = simulate(folder, name, vdd)
        found = measure(runs, name, vdd, os.environ.get("SIGNOFF_CORNER", ""))
    except MeasureError as error:
        print(f"waited: {error}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""One ngspice session per cell and corner: the deck, the run, and the figures read from its waveforms."""

import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..spice.measure import MeasureError, Waveform, charge
from ..spice.ngspice import environment, prepare
from . import conditions as cond
from .logic import Machine, arcs, quiet
from .measure import delay, settled, slew, slowest, supply_energy

DONE = "characterisation complete"


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    kind: str
    walk: tuple
    event: object = None
    group: int = 0
    slew: int = 0
    load: int = 0
    drive: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    edge: float = 0.0
    stop: float = 0.0
    step: float = 0.0
    pull: dict = field(default_factory=dict)


def ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: no netlist {path}; run `signoff extract` first")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharacteriseError(f"{path}: no .subckt {cell}")


def pwl(points):
    return " ".join(f"{moment:.6e} {volts:.6g}" for moment, volts in points)


class Session:
    def __init__(self, cell, corner, netlist, folder, table=None):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.machine = Machine(cell)
        self.table = table or cond.table(cell.name)
        self.arcs = arcs(self.machine)
        self.quiet = quiet(self.machine)
        self.walks = self.machine.walks()
        self.runs = self.plan()
        self.reported = -1

    # timeline of one run: the walk's edges, then the measured edge
    def timed(self, run, walk, event, slew_ns, load_pf, hold=None):
        vdd = self.corner.vdd
        start = self.machine.start()
        levels = dict(zip(self.machine.inputs, start.inputs))
        points = {pin: [(0.0, levels[pin] * vdd)] for pin in self.machine.inputs}
        settle = cond.SETTLE_NS + cond.SETTLE_NS_PER_PF * load_pf
        moment = cond.LEAD_NS
        for step in walk:
            length = cond.ramp(cond.WALK_SLEW_NS)
            points[step.pin].append((moment * 1e-9, (not step.rising) * vdd))
            points[step.pin].append(((moment + length) * 1e-9, step.rising * vdd))
            moved = step.before.outputs != step.after.outputs
            moment += length + (settle if moved else cond.WALK_QUIET_NS)
        run.edge = moment * 1e-9
        if event is not None:
            length = cond.ramp(slew_ns)
            points[event.pin].append((moment * 1e-9, (not event.rising) * vdd))
            points[event.pin].append(((moment + length) * 1e-9, event.rising * vdd))
            run.stop = (moment + length + settle) * 1e-9
            run.step = cond.max_step_ps(load_pf) * 1e-12
        else:
            run.stop = moment * 1e-9 + hold
            run.step = cond.HOLD_STEP_S
        run.drive = points
        run.loads = {output: load_pf * 1e-12 for output in self.machine.outputs}
        return run

    # timeline of a settled run: the side state from the start, outputs pulled until the release, then the edge
    def settled(self, run, event, slew_ns, load_pf):
        vdd = self.corner.vdd
        levels = dict(zip(self.machine.inputs, event.before.inputs))
        points = {pin: [(0.0, levels[pin] * vdd)] for pin in self.machine.inputs}
        moment, length = cond.SETTLED_EDGE_NS, cond.ramp(slew_ns)
        points[event.pin].append((moment * 1e-9, (not event.rising) * vdd))
        points[event.pin].append(((moment + length) * 1e-9, event.rising * vdd))
        run.edge = moment * 1e-9
        run.stop = (moment + length + cond.SETTLE_NS + cond.SETTLE_NS_PER_PF * load_pf) * 1e-9
        run.step = cond.max_step_ps(load_pf) * 1e-12
        run.drive = points
        run.loads = {output: load_pf * 1e-12 for output in self.machine.outputs}
        run.pull = {output: value * vdd for output, value in zip(self.machine.outputs, event.before.outputs)}
        return run

    def plan(self):
        runs = []

        def add(kind, walk, event, group, slew_index, load_index, hold=None):
            run = Run(f"r{len(runs) + 1:04d}", kind, walk, event, group, slew_index, load_index)
            slew_ns = self.table.slews[slew_index]
            load_pf = self.table.loads[load_index]
            runs.append(self.timed(run, walk, event, slew_ns, load_pf, hold))
            return run

        # an edge that moves several outputs is simulated once for all their arcs, right after the walk
        # and from the settled side state; the table takes the mean of the two
        self.switching = {}
        planned = set()
        for number, arc in enumerate(self.arcs):
            for event in arc.events:
                if event in planned:
                    continue
                planned.add(event)
                for i in range(len(self.table.slews)):
                    for j in range(len(self.table.loads)):
                        walked = add("arc", self.walks[event.before], event, number, i, j)
                        run = Run(f"r{len(runs) + 1:04d}", "settled", (), event, number, i, j)
                        runs.append(self.settled(run, event, self.table.slews[i], self.table.loads[j]))
                        self.switching[event, i, j] = (walked, run)
        middle = self.table.middle[1]
        for number, group in enumerate(self.quiet):
            for event in group.events:
                for i in range(len(self.table.slews)):
                    add("quiet", self.walks[event.before], event, number, i, middle)
        for number, (state, walk) in enumerate(self.walks.items()):
            add("leakage", walk, None, number, 0, 0, hold=cond.HOLD_S)
        return runs

    def deck(self):
        corner = self.corner
        names = ports(self.netlist, self.cell.name)
        supplies = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0, "VNB": 0}
        missing = [name for name in names if name not in supplies and name not in self.machine.inputs + self.machine.outputs]
        if missing:
            raise CharacteriseError(f"{self.netlist}: ports {', '.join(missing)} are no pins of {self.cell.name}")
        lines = [
            f"* characterisation of {self.cell.name} at {corner.name}",
            f".lib \"{kit.tech('combined', 'sky130.lib.spice')}\" {corner.process}",
            f".include \"{self.netlist.resolve()}\"",
            f".temp {corner.temp}",
        ]
        lines += [f"v_{name.lower()} {name} 0 {volts}" for name, volts in supplies.items()]
        lines += [f"v_{pin.lower()} {pin} 0 pwl(0 0)" for pin in self.machine.inputs]
        lines += [f"c_{pin.lower()} {pin} 0 1f" for pin in self.machine.outputs]
        lines.append("v_pull pull 0 pwl(0 0)")
        for pin in self.machine.outputs:
            lines.append(f"v_level_{pin.lower()} level_{pin.lower()} 0 0")
            lines.append(f"b_pull_{pin.lower()} {pin} 0 i={cond.PULL_SIEMENS:g}*v(pull)*(v({pin})-v(level_{pin.lower()}))")
        lines.append(f"xdut {' '.join(names)} {self.cell.name}")
        vectors = ["v(" + pin.lower() + ")" for pin in self.machine.inputs + self.machine.outputs]
        vectors += ["i(v_vpwr)", "i(v_vpb)"] + [f"i(v_{pin.lower()})" for pin in self.machine.inputs]
        lines.append(".option method=gear")
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        for run in self.runs:
            for pin, points in run.drive.items():
                lines.append(f"alter @v_{pin.lower()}[pwl] = [ {pwl(points)} ]")
            for pin, farads in run.loads.items():
                lines.append(f"alter c_{pin.lower()} = {farads:.6e}")
            release = cond.PULL_RELEASE_NS * 1e-9
            pulled = [(0.0, 1), (release / 2, 1), (release, 0)] if run.pull else [(0.0, 0)]
            lines.append(f"alter @v_pull[pwl] = [ {pwl(pulled)} ]")
            for pin, volts in run.pull.items():
                lines.append(f"alter v_level_{pin.lower()} = {volts:.6g}")
            lines.append(f"tran {min(run.step, cond.MAX_STEP_PS * 1e-12):.3e} {run.stop:.6e} 0 {run.step:.3e}")
            lines.append(f"wrdata {run.name}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        lines += [f"echo {DONE}", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self, progress=None):
        prepare(self.folder, self.deck())
        log = self.folder / "ngspice.log"
        began = time.monotonic()
        first = None
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment())
            done = -1
            while process.poll() is None:
                time.sleep(0.5)
                count = sum(1 for _ in self.folder.glob("r*.txt"))
                if count and first is None:
                    first = time.monotonic()
                if progress and count != done:
                    done = count
                    progress(self, count)
        ended = time.monotonic()
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: ngspice exited with {process.returncode}; see {log}")
        errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
        if errors:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: ngspice says {errors[0].strip()!r}; see {log}")
        if DONE not in text:
            raise CharacteriseError(f"{self.cell.name} {self.corner.name}: ngspice stopped before the last run; see {log}")
        self.seconds = ended - began
        self.per_run = (ended - first) / max(len(self.runs) - 1, 1) if first else None
        return self.measure()

    def arcs_done(self, count):
        return sum(1 for arc in self.arcs
                   if all(int(run.name[1:]) <= count for event in arc.events
                          for i in range(len(self.table.slews)) for j in range(len(self.table.loads))
                          for run in self.switching[event, i, j]))

    def measure(self):
        return Figures(self).read()


def midway(figures):
    """Delay, slew and energy midway between the walked run's and the settled run's of one side state."""
    if len(figures) != 2:
        raise MeasureError(f"{len(figures)} runs of a side state, not the walked and the settled one")
    return tuple((first + second) / 2 for first, second in zip(*figures))


@dataclass
class ArcFigures:
    arc: object
    delay: list
    slew: list
    energy: list
    states: list


class Figures:
    """Everything the Liberty needs for one cell at one corner, in ns, pF, pJ and nW."""

    def __init__(self, session):
        self.session = session
        self.cell = session.cell
        self.corner = session.corner
        self.table = session.table
        self.leakage = {}
        self.waveforms = {}
        self.arcs = []
        self.quiet = []
        self.capacitance = {pin: {"rise": 0.0, "fall": 0.0} for pin in session.machine.inputs}
        # settled over walked delay, the greatest and the least, each with where it was found
        self.spreads = None

    def waveform(self, run):
        if run.name not in self.waveforms:
            self.waveforms = {run.name: Waveform.read(self.session.folder / f"{run.name}.txt")}
        return self.waveforms[run.name]

    def check_state(self, waveform, state, moment):
        vdd = self.corner.vdd
        for name, value in zip(self.session.machine.outputs, state.outputs):
            level = waveform.at(name, moment)
            if abs(level - value * vdd) > 0.1 * vdd:
                raise MeasureError(f"{waveform.source}: {name} is at {level:.3g} V at {moment * 1e9:.3g} ns, "
                                   f"where the walk should have left it at {value * vdd:.3g} V")

    def supplies(self):
        return [("i(v_vpwr)", self.corner.vdd), ("i(v_vpb)", self.corner.vdd)]

    def read(self):
        session = self.session
        vdd = self.corner.vdd
        runs = session.runs
        states = list(session.walks)

        # leakage first, since energies are net of it
        for run in (run for run in runs if run.kind == "leakage"):
            state = states[run.group]
            waveform = self.waveform(run)
            end = waveform.time[-1]
            self.check_state(waveform, state, end)
            window = cond.LEAKAGE_WINDOW_S
            power = supply_energy(waveform, self.supplies(), end - window, end) / window
            self.leakage[state] = power * 1e9

        middle_slew, middle_load = self.table.middle
        shape = (len(self.table.slews), len(self.table.loads))
        for number, arc in enumerate(session.arcs):
            by_point = {}
            points = [(event, i, j) for event in arc.events
                      for i in range(shape[0]) for j in range(shape[1])]
            for event, i, j in points:
                figures = []
                for run in session.switching[event, i, j]:
                    waveform = self.waveform(run)
                    self.check_state(waveform, event.before, run.edge)
                    output_rising = arc.output_rising
                    settled(waveform, arc.output, output_rising, vdd)
                    figures.append((delay(waveform, event.pin, arc.output, event.rising, output_rising, vdd, after=run.edge),
                                    slew(waveform, arc.output, output_rising, vdd, after=run.edge),
                                    self.switching_energy(waveform, run, event)))
                    if run.kind == "arc" and i == middle_slew and j == middle_load:
                        self.charge(waveform, run, event)
                self.spread(figures, arc, event, i, j)
                seconds, transition, energy = midway(figures)
                by_point.setdefault((i, j), []).append((event, seconds, transition, energy))
            tables = {key: [[None] * shape[1] for _ in range(shape[0])] for key in ("delay", "slew", "energy", "states")}
            for (i, j), found in by_point.items():
                event, seconds, transition, energy = slowest([(item, item[1]) for item in found])[0]
                tables["delay"][i][j] = seconds * 1e9
                tables["slew"][i][j] = transition * 1e9
                tables["energy"][i][j] = energy * 1e12
                tables["states"][i][j] = event
            self.arcs.append(ArcFigures(arc, tables["delay"], tables["slew"], tables["energy"], tables["states"]))

        for number, group in enumerate(session.quiet):
            energies = {True: [None] * shape[0], False: [None] * shape[0]}
            for run in (run for run in runs if run.kind == "quiet" and run.group == number):
                event = run.event
                waveform = self.waveform(run)
                self.check_state(waveform, event.before, run.edge)
                self.check_state(waveform, event.after, waveform.time[-1])
                energies[event.rising][run.slew] = self.energy(waveform, run, event) * 1e12
                if run.slew == middle_slew:
                    self.charge(waveform, run, event)
            for rising, values in energies.items():
                if rising in {event.rising for event in group.events} and None in values:
                    raise MeasureError(f"{self.cell.name} {self.corner.name}: an edge of {group.pin} when {group.when} was not measured")
            self.quiet.append((group, energies[True], energies[False]))
        for pin, values in self.capacitance.items():
            for edge, value in values.items():
                if value <= 0:
                    raise MeasureError(f"{self.cell.name} {self.corner.name}: no {edge} capacitance measured on {pin}")
        return self

    def spread(self, figures, arc, event, i, j):
        """Keep the greatest and the least settled delay over walked delay of the session, over the points
        where both are positive (an output may lead a slow input ramp, and then a share means nothing)."""
        walked, settled_delay = figures[0][0], figures[1][0]
        if walked <= 0 or settled_delay <= 0:
            return
        share = settled_delay / walked - 1
        edge = "rise" if arc.output_rising else "fall"
        where = (f"{event.pin} to {arc.output} {edge} at {self.table.slews[i]} ns, {self.table.loads[j] * 1e3:g} fF, "
                 f"{walked * 1e12:.1f} and {settled_delay * 1e12:.1f} ps")
        if self.spreads is None:
            self.spreads = [(share, where), (share, where)]
        self.spreads = [max(self.spreads[0], (share, where)), min(self.spreads[1], (share, where))]

    def switching_energy(self, waveform, run, event):
        """Internal energy of an edge, shared evenly by the outputs that it moves."""
        moved = [(output, after) for output, before, after in zip(self.session.machine.outputs, event.before.outputs,
                                                                    event.after.outputs) if before != after]
        energy = self.energy(waveform, run, event)
        energy -= sum(run.loads[output] * self.corner.vdd ** 2 for output, after in moved if after)
        return energy / len(moved)

    def energy(self, waveform, run, event):
        start, end = run.edge - cond.LEAD_NS / 2 * 1e-9, waveform.time[-1]
        drawn = supply_energy(waveform, self.supplies(), start, end)
        return drawn - self.leakage[event.after] * 1e-9 * (end - start)

    def charge(self, waveform, run, event):
        start = run.edge - cond.LEAD_NS / 2 * 1e-9
        delivered = charge(waveform, f"i(v_{event.pin.lower()})", start, waveform.time[-1])
        if not event.rising:
            delivered = -delivered
        farads = delivered / self.corner.vdd
        if farads <= 0:
            raise MeasureError(f"{waveform.source}: {event.pin} took no charge ({farads:.3g} F)")
        edge = "rise" if event.rising else "fall"
        self.capacitance[event.pin][edge] = max(self.capacitance[event.pin][edge], farads * 1e12)

"""The hold bench outside the locked corners, on the drawn cells and on planted copies, and the drift of a floating node."""

import argparse
import math
import re
import shlex
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .. import library
from ..benches import hold
from ..benches.dualrail import MODELS
from ..characterise.conditions import CORNERS as LOCKED
from ..spice.measure import MeasureError, Waveform
from ..spice.netlist import Netlist, NetlistError, parse_netlists
from ..spice.ngspice import NgspiceError, batch, cores, prepare, simulator
from .writability import StudyError, check_log, simple_table

LIMITS = "signoff/wisp_rail.limits.toml"
# an output that ends past half of VPWR has lost its state
LOST_PCT = 50.0
DRIFT_FREQUENCY = 10e6
DRIFT_WINDOW_US = (0.2, 0.4)
DRIFT_FACTOR = 2.0


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


# the kit's sections with one device kind fast and the other slow, where leakage no longer hides a missing path
CORNERS = (Corner("sf", 1.60, 100), Corner("fs", 1.60, 100))
# the locked corners too, for a record of what the bench there sees
KNOWN = {corner.name: corner for corner in CORNERS} | {
    name: Corner(corner.process, corner.vdd, corner.temp) for name, corner in LOCKED.items()}


@dataclass
class Session:
    """One ngspice run of the hold bench: drawn cells, or one cell of a planted copy."""
    source: str
    corner: Corner
    netlists: dict
    only: list
    folder: Path
    holds: list = None
    seconds: float = 0.0

    def header(self):
        lines = [f"* {self.source} at {self.corner.name}, {self.corner.vdd:g} V, {self.corner.temp:g} C",
                 f'.lib "{MODELS}" {self.corner.name}']
        lines += [f'.include "{Path(self.netlists[name]).resolve()}"' for name in self.only]
        return lines + [f".temp {self.corner.temp:g}", f".param vdd={self.corner.vdd:g}"]

    def run(self):
        try:
            prepare(self.folder, hold.deck(self.header(), self.only))
            began = time.monotonic()
            text, returncode = batch(self.folder)
            self.seconds = time.monotonic() - began
            check_log(text, returncode, self.folder / "ngspice.log")
            nodes = hold.nodes({name: self.netlists[name] for name in self.only}, self.only)
            self.holds = hold.holds(self.folder, self.corner.vdd, nodes, self.only)
        except MeasureError as error:
            raise StudyError(f"{self.source} at {self.corner.name}: {error}") from None
        return self


def limits(path=LIMITS):
    """The hold row's maximum of each cell, from the specification's limits."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: {error}") from None
    found = {}
    for row in rows:
        figure = row.get("figure", "")
        if figure.startswith("hold.") and figure.endswith("_droop_pct") and "max" in row:
            found[figure[len("hold."):-len("_droop_pct")]] = float(row["max"])
    return found


# judgement

@dataclass(frozen=True)
class Row:
    source: str
    cell: str
    corner: str
    worst: hold.Hold
    during: float
    node: float
    limit: float

    @property
    def outcome(self):
        if self.worst.end_pct <= self.limit:
            return "holds"
        return "loses its state" if self.worst.end_pct >= LOST_PCT else "droops"

    @property
    def drawn(self):
        return self.source == "drawn"

    @property
    def result(self):
        if self.drawn:
            return "pass" if self.outcome == "holds" else "miss"
        return "caught" if self.outcome == "loses its state" else "not caught"


def copies(found):
    """Each planted copy and the corners at which it loses its state; one corner is enough to catch it."""
    caught = {}
    for row in found:
        if not row.drawn:
            caught.setdefault(row.source, [])
            if row.result == "caught":
                caught[row.source].append(row.corner)
    return caught


def misses(found, drifts):
    return ([f"{row.cell} at {row.corner} {row.outcome}" for row in found if row.drawn and row.result == "miss"]
            + [f"{name} keeps its state at every corner" for name, corners in copies(found).items() if not corners]
            + [f"{one.source} drifts {one.drift.ratio:.2f} times the estimate" for one in drifts if not one.drift.passed])


def rows(sessions, bounds):
    found = []
    for session in sessions:
        for name in session.only:
            group = [one for one in session.holds if one.state.cell == name]
            if name not in bounds:
                raise StudyError(f"{name}: no hold row in the limits")
            worst = hold.worst(group, lambda one: one.end_pct)
            during = hold.worst(group, lambda one: one.worst_pct).worst_pct
            node = hold.worst(group, lambda one: one.node_pct).node_pct
            found.append(Row(session.source, name, session.corner.name, worst, during, node, bounds[name]))
    return found


# drift of a floating node: the bench's rate against leakage over capacitance at one operating point

@dataclass(frozen=True)
class Drift:
    instance: str
    state: hold.State
    rail: str
    volts: float
    rate: float
    current: float
    capacitance: float

    @property
    def estimate(self):
        return self.current / self.capacitance

    @property
    def ratio(self):
        return self.rate / self.estimate if self.estimate else math.inf

    @property
    def passed(self):
        return 1 / DRIFT_FACTOR <= self.ratio <= DRIFT_FACTOR


def bench_rates(session):
    """Rate of change of each held node early in the hold, in V/s, from the bench's waveform."""
    waveform = Waveform.read(session.folder / hold.WAVEFORM)
    nodes = hold.nodes({name: session.netlists[name] for name in session.only}, session.only)
    start, end = (hold.hold_start() + value * 1e-6 for value in DRIFT_WINDOW_US)
    found = []
    for instance, state in hold.plan(session.only):
        for rail in state.held:
            name = f"x{instance}.{nodes[state.cell][rail]}"
            first, last = waveform.at(name, start), waveform.at(name, end)
            found.append((instance, state, rail, nodes[state.cell][rail], (first + last) / 2, (last - first) / (end - start)))
    return found


def operating_deck(netlist, cell, state, node, volts, corner):
    """The cell flattened, its inputs at the state's levels and the node forced, for an op and one ac point."""
    lines = [f"* leakage and capacitance of {cell.name} {node} at {volts:.4f} V",
             f'.lib "{MODELS}" {corner.process}', f".temp {corner.temp:g}"]
    supplies = {"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0, "VNB": 0}
    lines += [f"vdrift_{name.lower()} {name} 0 {level:g}" for name, level in supplies.items()]
    lines += [f"vdrift_{pin.lower()} {pin} 0 {corner.vdd if pin in state.high else 0:g}" for pin in cell.inputs]
    lines += [f"cdrift_{rail.lower()} {rail} 0 {hold.COUPLING_FF}f" for rail in state.held]
    lines.append(f"vforce {node} 0 dc {volts:.6f} ac 1")
    lines += [" ".join(words) for words in netlist.body]
    lines += [".control", "op", "let leak = i(vforce)", 'echo "drift current $&leak"',
              f"ac lin 1 {DRIFT_FREQUENCY:g} {DRIFT_FREQUENCY:g}",
              f"let cap = -imag(i(vforce)) / (2 * pi * {DRIFT_FREQUENCY:g})", 'echo "drift capacitance $&cap"',
              'echo "drift complete"', ".endc", ".end", ""]
    return "\n".join(lines)


def read_operating(text, where):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*drift (current|capacitance) (\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{where}: cannot read {line.strip()!r}") from None
    if "drift complete" not in text:
        raise MeasureError(f"{where}: ngspice stopped before the end")
    for key in ("current", "capacitance"):
        if key not in found or not math.isfinite(found[key]):
            raise MeasureError(f"{where}: no {key}")
    if found["capacitance"] <= 0:
        raise MeasureError(f"{where}: capacitance {found['capacitance']:.4g} F")
    return found["current"], found["capacitance"]


def drift(session, corner):
    """For the held node that moves fastest in the bench: its rate against current over capacitance."""
    name = session.only[0]
    cell = library.CELLS[name]
    netlist = Netlist.read(session.netlists[name], name)
    rates = bench_rates(session)
    instance, state, rail, node, volts, rate = max(rates, key=lambda item: abs(item[5]))
    folder = session.folder / "operating"
    prepare(folder, operating_deck(netlist, cell, state, node, volts, corner))
    log = folder / "ngspice.log"
    text, returncode = batch(folder)
    check_log(text, returncode, log)
    current, capacitance = read_operating(text, log)
    return Drift(instance, state, rail, volts, rate, current, capacitance)


# report

def report(found, drifts, netlists, corners, command, release, date):
    lines = [
        f".. generated by `{command}` on {date} with {release}; rerun it rather than edit",
        "",
        "Hold outside the locked corners",
        "===============================",
        "",
        "The hold bench of the library runs here at "
        f"{', '.join(f'{corner.name} ({corner.vdd:.2f} V, {corner.temp:g} C)' for corner in corners)}. The kit's sf "
        "and fs sections lie outside the locked corners, and at sf a pFET no longer leaks enough to stand in for a "
        "missing hold path. The deck is the bench's own, on the netlists below. A row gives the worst held rail of the cell at the end of the "
        f"{hold.HOLD_US:g} us hold and the state that reached it, the worst distance during the hold, and the worst "
        "distance of an internal node from its rail at the end, all in % of VPWR. A drawn cell must hold within its "
        f"hold row's limit at every corner of the study. A planted copy is caught where it loses its state, which means an "
        f"output that ends more than {LOST_PCT:g} % of VPWR from its rail, and one corner is enough.",
        "",
    ]
    lines += [f"- {source}: ``{path}``" for source, path in netlists.items()]
    lines += [""]
    body = [(row.source, row.cell, row.corner, f"{row.worst.end_pct:.2f}", f"{row.during:.1f}", f"{row.node:.2f}",
             f"{row.worst.instance} {row.worst.rail}", row.outcome, row.result) for row in found]
    lines += simple_table(("netlist", "cell", "corner", "end %", "during %", "node %", "worst", "outcome", "result"), body)
    lines += [""]
    states = {}
    for row in found:
        states[row.worst.instance] = row.worst.state
    lines += ["The worst states named above are reached by these input events from the spacer:", ""]
    lines += [f"- {instance}: {state.label()}" for instance, state in states.items()]
    lines += [""]
    if drifts:
        lines += [
            "Drift of a floating node",
            "------------------------",
            "",
            "In a planted copy whose node floats, the rate at which the node moves early in the hold "
            f"({DRIFT_WINDOW_US[0]:g} to {DRIFT_WINDOW_US[1]:g} us) is compared with the node's leakage current at an "
            "operating point divided by its capacitance, both from the same extracted netlist with the node forced "
            f"to the voltage in the middle of that window (the capacitance from one ac point at "
            f"{DRIFT_FREQUENCY / 1e6:g} MHz). They must agree within a factor of {DRIFT_FACTOR:g}.",
            "",
        ]
        body = [(one.source, one.instance, one.rail, one.corner, f"{one.drift.volts:.3f}",
                 f"{one.drift.rate * 1e-6:+.4g}", f"{one.drift.current * 1e12:+.4g}",
                 f"{one.drift.capacitance * 1e15:.3f}", f"{one.drift.estimate * 1e-6:+.4g}",
                 f"{one.drift.ratio:.2f}", "pass" if one.drift.passed else "miss") for one in drifts]
        lines += simple_table(("netlist", "instance", "rail", "corner", "node V", "bench V/us", "current pA", "C fF",
                        "estimate V/us", "ratio", "result"), body)
        lines += [""]
    for name, corners in copies(found).items():
        lines.append(f"{name} loses its state at {' and '.join(corners)}." if corners else
                     f"{name} keeps its state at every corner of the study, so the study misses it.")
    missed = misses(found, drifts)
    lines += ["", f"Misses: {'; '.join(missed)}." if missed else "No miss."]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class DriftRow:
    source: str
    instance: str
    rail: str
    corner: str
    drift: Drift


def parse_copies(items, flag):
    found = {}
    for item in items:
        parts = item.split("=")
        if len(parts) != 3 or not all(parts):
            raise StudyError(f"{flag} {item!r}: give NAME=CELL=PATH")
        name, cell, path = parts
        if cell not in library.CELLS or not library.CELLS[cell].sequential:
            raise StudyError(f"{flag} {item!r}: {cell} is no state-holding cell of the library")
        found[name] = (cell, path)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.holdstudy")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice", help="drawn netlists, {cell} for the name")
    parser.add_argument("--planted", action="append", default=[], metavar="NAME=CELL=PATH",
                        help="a planted copy's netlist, which must lose its state at sf or fs")
    parser.add_argument("--drift", action="append", default=[], metavar="NAME=CELL=PATH",
                        help="a copy whose node floats, for the drift comparison at ss")
    parser.add_argument("--runs", default="build/study/hold")
    parser.add_argument("--report", default="build/doc/hold_study.rst")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--corners", default=",".join(corner.name for corner in CORNERS),
                        help=f"comma separated, of {', '.join(KNOWN)}")
    parser.add_argument("--no-drawn", dest="drawn", action="store_false", help="the planted copies alone")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        bounds = limits(args.limits)
        names = [cell.name for cell in hold.cells()]
        drawn = parse_netlists(args.netlists, [], names)
        planted = parse_copies(args.planted, "--planted")
        floating = parse_copies(args.drift, "--drift")
        unknown = [name for name in args.corners.split(",") if name not in KNOWN]
        if unknown:
            raise StudyError(f"--corners: {', '.join(unknown)} is not one of {', '.join(KNOWN)}")
        corners = [KNOWN[name] for name in args.corners.split(",")]
        sessions = [Session("drawn", corner, drawn, names, Path(args.runs) / f"drawn_{corner.name}")
                    for corner in corners if args.drawn]
        for name, (cell, path) in planted.items():
            sessions += [Session(name, corner, {cell: path}, [cell], Path(args.runs) / f"{name}_{corner.name}")
                         for corner in corners]
        ss = LOCKED["ss"]
        drift_sessions = [Session(name, Corner(ss.process, ss.vdd, ss.temp), {cell: path}, [cell],
                                  Path(args.runs) / f"{name}_drift") for name, (cell, path) in floating.items()]
        release = simulator()
        with ThreadPoolExecutor(max_workers=args.jobs or cores()) as pool:
            list(pool.map(Session.run, sessions + drift_sessions))
        found = rows(sessions, bounds)
        drifts = []
        for session in drift_sessions:
            one = drift(session, ss)
            drifts.append(DriftRow(session.source, one.instance, one.rail, ss.name, one))
    except (StudyError, MeasureError, NetlistError, NgspiceError) as error:
        print(f"hold study failed: {error}", file=sys.stderr)
        return 1

    paths = {"drawn": args.netlists}
    paths.update({name: path for name, (_, path) in planted.items()})
    paths.update({name: path for name, (_, path) in floating.items()})
    command = shlex.join(["python", "-m", "wisp_rail.studies.holdstudy"] + argv)
    date = datetime.now(timezone.utc).date().isoformat()
    text = report(found, drifts, paths, corners, command, release, date)
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    for session in sessions + drift_sessions:
        print(f"{session.source} {session.corner.name}: {len(hold.plan(session.only))} holds in {session.seconds:.1f} s")
    print(f"{time.monotonic() - began:.1f} s; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

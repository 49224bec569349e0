"""Writability of the state-holding nodes: each set and reset network against the hold devices that it meets, at DC."""

import argparse
import math
import re
import shlex
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from itertools import product
from pathlib import Path

from .. import kit, library
from ..spice.logic import LogicError, evaluate
from ..spice.netlist import Netlist, parse_netlists
from ..spice.ngspice import batch, cores, prepare, simulator

DONE = "writability complete"
SWEEP_STEP = 0.002
RESULT = re.compile(r"^writability (\S+) (\S+) ?(.*)$")
ERROR = re.compile(r"\s*(error|fatal)\b", re.I)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temps: tuple


# the kit's fs section has the slow lvt nFETs and fast pfet_01v8, the worst case for a node held by a pFET against
# an nFET set network, and sf has the reverse. Both skews are run, because sf lowers the inverter's switching point
# about as far as it lowers the node. Neither is one of signoff's corners.
CORNERS = (Corner("ss", 1.60, (100,)), Corner("fs", 1.60, (100, -40)), Corner("sf", 1.60, (100, -40)))


@dataclass(frozen=True)
class Case:
    rail: str
    kind: str
    inputs: tuple

    @property
    def label(self):
        high = [pin for pin, level in self.inputs if level]
        return f"{self.kind} {' '.join(high)}" if high else f"{self.kind}, inputs low"


def cases(cell):
    """Every legal input state that sets or resets a rail, the rail being held at its old value."""
    found = []
    for rail in cell.outputs:
        if rail not in cell.set:
            continue
        for kind, expression in (("set", cell.set[rail]), ("reset", cell.reset[rail])):
            before = len(found)
            for levels in product((0, 1), repeat=len(cell.inputs)):
                values = dict(zip(cell.inputs, levels))
                try:
                    if cell.legal and not evaluate(cell.legal, values):
                        continue
                    if evaluate(expression, values):
                        found.append(Case(rail, kind, tuple(values.items())))
                except LogicError as error:
                    raise StudyError(f"{cell.name}: {error}") from error
            if len(found) == before:
                raise StudyError(f"{cell.name}: no legal input state will {kind} {rail}")
    if not found:
        raise StudyError(f"{cell.name} holds no state")
    return found


def held(cell, case, vdd):
    """Output levels during a case: the rail at its old value, the other rails low as in a codeword or the spacer."""
    return {output: vdd if output == case.rail and case.kind == "reset" else 0.0 for output in cell.outputs}


def renamed(words, names, suffix):
    """A copy of a device statement with its nets renamed, under a name of its own."""
    plain = [index for index, word in enumerate(words) if index and "=" not in word][:-1]
    copy = list(words)
    copy[0] = f"{words[0]}_{suffix}"
    for index in plain:
        copy[index] = names.get(words[index].lower(), words[index])
    return copy


# deck, run and readings

class Study:
    """One ngspice session: every case of one cell at one corner, over the corner's temperatures."""

    def __init__(self, cell, netlist, corner, folder):
        self.cell = cell
        self.netlist = netlist
        self.corner = corner
        self.folder = Path(folder)
        self.cases = cases(cell)
        expected = set(cell.ports)
        if set(netlist.ports) != expected:
            raise StudyError(f"{netlist.path}: ports {' '.join(netlist.ports)}, where {cell.name} has "
                             f"{' '.join(cell.ports)}")
        self.nodes, self.inverters = {}, {}
        for rail in dict.fromkeys(case.rail for case in self.cases):
            self.nodes[rail], self.inverters[rail] = netlist.inverter(rail)
        taken = netlist.nets() & {name for rail in self.nodes for name in self.sweep_nets(rail)}
        if taken:
            raise StudyError(f"{netlist.path}: the net {sorted(taken)[0]} is the study's own")

    @staticmethod
    def sweep_nets(rail):
        return f"sweep_in_{rail.lower()}", f"sweep_out_{rail.lower()}"

    @staticmethod
    def sweep_file(rail, temp):
        return f"sweep_{rail.lower()}_{temp:g}.txt"

    def deck(self):
        cell, corner, vdd = self.cell, self.corner, self.corner.vdd
        lines = [
            f"* writability of {cell.name} at {corner.name}, {vdd:.2f} V",
            f".lib \"{kit.tech('combined', 'sky130.lib.spice')}\" {corner.name}",
            f".include \"{self.netlist.path.resolve()}\"",
            f".temp {corner.temps[0]:g}",
        ]
        supplies = {"VPWR": vdd, "VPB": vdd, "VGND": 0, "VNB": 0}
        lines += [f"vstudy_{name.lower()} {name} 0 {volts:g}" for name, volts in supplies.items()]
        lines += [f"vstudy_{pin.lower()} {pin} 0 0" for pin in cell.inputs + cell.outputs]

        # the cell is flattened into the deck so that its nodes can be read and its inverters copied
        lines += [" ".join(words) for words in self.netlist.body]
        for rail, devices in self.inverters.items():
            sweep_in, sweep_out = self.sweep_nets(rail)
            names = {self.nodes[rail]: sweep_in, rail.lower(): sweep_out}
            lines += [" ".join(renamed(words, names, f"sweep_{rail.lower()}")) for words in devices]
            lines.append(f"vstudy_{sweep_in} {sweep_in} 0 0")

        lines += [".control", "set wr_singlescale", "set wr_vecnames"]
        for temp in corner.temps:
            lines.append(f"option temp={temp:g}")
            for number, case in enumerate(self.cases):
                for pin, level in case.inputs:
                    lines.append(f"alter vstudy_{pin.lower()} dc={level * vdd:g}")
                for output, volts in held(cell, case, vdd).items():
                    lines.append(f"alter vstudy_{output.lower()} dc={volts:g}")
                lines += ["op", f"let node = v({self.nodes[case.rail]})", f"echo \"writability {number} {temp:g} $&node\"",
                          "destroy all"]
            for rail in self.inverters:
                sweep_in, sweep_out = self.sweep_nets(rail)
                lines += [f"dc vstudy_{sweep_in} 0 {vdd:g} {SWEEP_STEP:g}",
                          f"wrdata {self.sweep_file(rail, temp)} v({sweep_in}) v({sweep_out})", "destroy all"]
        lines += [f"echo {DONE}", ".endc", ".end", ""]
        return "\n".join(lines)

    def simulate(self):
        prepare(self.folder, self.deck())
        began = time.monotonic()
        text, returncode = batch(self.folder)
        self.seconds = time.monotonic() - began
        return self.read(text, returncode)

    def read(self, text, returncode):
        where = f"{self.cell.name} {self.corner.name}, {self.folder / 'ngspice.log'}"
        nodes = read_log(text, returncode, len(self.cases), self.corner.temps, where)
        results = []
        for temp in self.corner.temps:
            points = {rail: switching_point(*read_sweep(self.folder / self.sweep_file(rail, temp)))
                      for rail in self.inverters}
            for number, case in enumerate(self.cases):
                results.append(Result(self.cell.name, case, self.corner.name, temp, nodes[number, temp],
                                      points[case.rail]))
        return results


def check_log(text, returncode, where):
    """An ngspice run that exited badly or logged an error fails."""
    if returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {returncode}")
    errors = [line.strip() for line in text.splitlines() if ERROR.match(line)]
    if errors:
        raise StudyError(f"{where}: ngspice says {errors[0]!r}")


def read_log(text, returncode, count, temps, where):
    """Node voltage of every case at every temperature, from ngspice's log; anything missing or unread fails."""
    check_log(text, returncode, where)
    if DONE not in text:
        raise StudyError(f"{where}: ngspice stopped before the last case")
    nodes = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            key = int(match.group(1)), float(match.group(2))
            volts = float(match.group(3))
        except ValueError:
            raise StudyError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(volts):
            raise StudyError(f"{where}: {line.strip()!r} is not a voltage")
        if key in nodes:
            raise StudyError(f"{where}: case {key[0]} at {key[1]:g} C is reported twice")
        nodes[key] = volts
    expected = {(number, float(temp)) for number in range(count) for temp in temps}
    missing = sorted(expected - set(nodes))
    if missing:
        raise StudyError(f"{where}: no node voltage for case {missing[0][0]} at {missing[0][1]:g} C")
    extra = sorted(set(nodes) - expected)
    if extra:
        raise StudyError(f"{where}: a node voltage for case {extra[0][0]} at {extra[0][1]:g} C, which was not run")
    return nodes


def read_sweep(path):
    """Inverter input and output columns of a DC sweep written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: ngspice wrote no sweep")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise StudyError(f"{path}: too few points")
    header = lines[0].split()
    if len(header) != 3 or not header[1].startswith("v(sweep_in") or not header[2].startswith("v(sweep_out"):
        raise StudyError(f"{path}: header {lines[0].strip()!r}, not the sweep's input and output")
    inputs, outputs = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: {line.strip()!r} is not three voltages")
        inputs.append(values[1])
        outputs.append(values[2])
    return inputs, outputs, str(path)


def switching_point(inputs, outputs, source="sweep"):
    """The input voltage at which the inverter's output equals its input."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise StudyError(f"{source}: too few points")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise StudyError(f"{source}: the input does not rise")
    differences = [output - value for value, output in zip(inputs, outputs)]
    if not (differences[0] > 0 and differences[-1] < 0):
        raise StudyError(f"{source}: the output does not cross the input within the sweep")
    crossings = [index for index in range(1, len(differences)) if (differences[index - 1] > 0) != (differences[index] > 0)]
    if len(crossings) != 1:
        raise StudyError(f"{source}: the output crosses the input {len(crossings)} times")
    index = crossings[0]
    share = differences[index - 1] / (differences[index - 1] - differences[index])
    return inputs[index - 1] + share * (inputs[index] - inputs[index - 1])


# judgement

@dataclass(frozen=True)
class Result:
    cell: str
    case: Case
    corner: str
    temp: float
    node: float
    switching: float

    @property
    def margin(self):
        """How far the node ends past the switching point, in its own direction."""
        if self.case.kind == "set":
            return self.switching - self.node
        return self.node - self.switching

    @property
    def passed(self):
        return self.margin > 0


def worst(results):
    if not results:
        raise StudyError("no result to choose from")
    return min(results, key=lambda result: result.margin)


def table_rows(results):
    """The worse temperature of each case at each corner, by cell, rail and case."""
    groups = {}
    for result in results:
        groups.setdefault((result.cell, result.case, result.corner), []).append(result)
    order = [corner.name for corner in CORNERS]

    def key(row):
        corner = order.index(row.corner) if row.corner in order else len(order)
        return row.cell, row.case.rail, row.case.kind != "set", row.case.label, corner, row.corner

    return sorted((worst(group) for group in groups.values()), key=key)


HEADINGS = ("cell", "rail", "case", "corner", "node V", "switching V", "margin V", "result")


def simple_table(headings, lines):
    """An RST simple table of text cells."""
    cells = [tuple(headings)] + [tuple(line) for line in lines]
    widths = [max(len(line[column]) for line in cells) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip() for line in cells]
    return [rule, text[0], rule] + text[1:] + [rule]


def table(rows):
    return simple_table(HEADINGS, [(row.cell, row.case.rail, row.case.label, f"{row.corner} {row.temp:g} C",
                                    f"{row.node:.3f}", f"{row.switching:.3f}", f"{row.margin:+.3f}",
                                    "pass" if row.passed else "miss") for row in rows])


def report(rows, netlists, command, release, date):
    misses = [row for row in rows if not row.passed]
    lines = [
        f".. generated by `{command}` on {date} with {release}; rerun it rather than edit",
        "",
        "Writability of the state-holding nodes",
        "======================================",
        "",
    ]
    lines += textwrap.wrap(
        "Each case is a DC operating point of the cell with its rail held at the old value. A set case passes when "
        "the node ends below the switching point of the rail's output inverter, a reset case when it ends above. "
        "The switching point is where the inverter's output equals its input in a DC sweep of that inverter, "
        f"on the same netlist and at the same corner. Every corner is at {CORNERS[0].vdd:.2f} V. The corners fs and sf "
        "are the kit's sections with slow nFETs and fast pFETs, and with fast nFETs and slow pFETs. Where a corner "
        "runs at two temperatures, the row gives the worse.",
        width=100)
    lines += [
        "",
        "The netlists simulated were:",
        "",
    ]
    lines += [f"- {cell}: ``{path}``" for cell, path in netlists.items()]
    lines += [""] + table(rows) + [""]
    if misses:
        lines.append(f"{len(misses)} of {len(rows)} cases miss.")
    else:
        lines.append(f"Every one of the {len(rows)} cases passes.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.writability")
    parser.add_argument("cells", nargs="*", help="default: every state-holding cell of the library")
    parser.add_argument("--netlists", default="cells/{cell}.spice", help="netlist of each cell, {cell} for its name")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH", help="one cell's own netlist")
    parser.add_argument("--runs", default="build/study/writability", help="folder of the ngspice sessions")
    parser.add_argument("--report", default="build/study/writability.rst")
    parser.add_argument("--jobs", type=int, help="sessions at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    names = args.cells or [name for name, cell in library.CELLS.items() if cell.sequential]
    unknown = [name for name in names if name not in library.CELLS or not library.CELLS[name].sequential]
    if unknown:
        parser.error(f"{', '.join(unknown)}: no state-holding cell of the library")

    began = time.monotonic()
    try:
        paths = parse_netlists(args.netlists, args.netlist, names)
        studies = []
        for name in names:
            netlist = Netlist.read(paths[name], name)
            for corner in CORNERS:
                studies.append(Study(library.CELLS[name], netlist, corner, Path(args.runs) / f"{name}_{corner.name}"))
        release = simulator()
        jobs = args.jobs or cores()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(lambda study: study.simulate(), studies))
    except RuntimeError as error:
        print(f"writability study failed: {error}", file=sys.stderr)
        return 1

    rows = table_rows([result for results in found for result in results])
    print("\n".join(table(rows)))
    for study in studies:
        print(f"{study.cell.name} {study.corner.name}: {len(study.cases)} cases in {study.seconds:.1f} s")
    command = shlex.join(["python", "-m", "wisp_rail.studies.writability"] + argv)
    date = datetime.now(timezone.utc).date().isoformat()
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(rows, paths, command, release, date))
    misses = sum(1 for row in rows if not row.passed)
    print(f"{misses} of {len(rows)} cases miss; {time.monotonic() - began:.1f} s; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

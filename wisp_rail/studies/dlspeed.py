"""The Direct-logic speed study: every variant of dl_and2_x1 and dl_xor2_x1 through the dualrail, hold and writability benches."""

import argparse
import importlib
import math
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from .. import library
from ..benches import dualrail, hold
from ..benches.dualrail import MODELS
from ..characterise.conditions import CORNERS as LOCKED
from ..spice.measure import MeasureError, Waveform, charge
from ..spice.netlist import Netlist, NetlistError
from ..spice.ngspice import NgspiceError, batch, cores, prepare, simulator
from ..views.figures import FiguresError, collect, read
from . import nodes, switchlevel, variants
from .holdstudy import KNOWN, Session as HoldSession, limits
from .writability import CORNERS as WRITE_CORNERS, StudyError, Study as WriteStudy, check_log, simple_table

LIMIT_COLUMNS = 28
SPEED_CORNERS = ("tt", "ss")
HOLD_CORNERS = ("tt", "ss", "sf", "fs")
LOADS = ("bench", "same")
# the study's input capacitance of a drawn gate against the characteriser's, a factor of 2 apart at the least
AGREE = (0.7, 1.4)
CAP_RAMP_NS = (1.0, 0.1, 2.0)  # start, ramp, hold
CAP_WAVEFORM = "caps.txt"


@dataclass(frozen=True)
class Candidate:
    gate: str
    variant: str
    path: Path
    source: str  # schematic or extracted

    @property
    def label(self):
        return f"{self.gate} {self.variant} ({self.source})"


@dataclass
class Figures:
    candidate: Candidate
    speed: dict = field(default_factory=dict)  # (corner, load) -> dualrail figures
    caps: dict = field(default_factory=dict)  # pin -> fF
    holds: dict = field(default_factory=dict)  # corner -> droop %
    writability: dict = field(default_factory=dict)  # corner -> least margin in V
    switch_faults: int = None
    transistors: int = 0
    columns: tuple = (None, "")


# netlists and counts

def fets(path, gate):
    return list(Netlist.read(path, gate).fets())


def poly_columns(path, gate):
    """Gate lines a one-row plan needs: per gate net, the greater of its n and p devices."""
    counts = {}
    for kind, _, _, gate_net, _ in fets(path, gate):
        counts.setdefault(gate_net, {"n": 0, "p": 0})[kind] += 1
    return sum(max(count.values()) for count in counts.values())


def drawn_columns(gate):
    return importlib.import_module(f"wisp_rail.cells.{gate}").COLUMNS


def columns(candidate, drawn_variant, drawn_path):
    """(columns, how): counted for the drawn variant, else the drawn gate's columns per gate line times the variant's lines."""
    known = drawn_columns(candidate.gate)
    if candidate.variant == drawn_variant:
        return known, "drawn"
    lines = poly_columns(drawn_path, candidate.gate)
    if lines < 1:
        raise StudyError(f"{drawn_path}: no gate line to scale from")
    return math.ceil(known * poly_columns(candidate.path, candidate.gate) / lines - 1e-9), "estimate"


# decks

def kit_cells(source, target, names=(dualrail.BUFFER, dualrail.LOAD)):
    """The kit cells that the study's decks place, as signoff extracted them for its dualrail run."""
    source = Path(source)
    if not source.is_file():
        raise StudyError(f"{source}: no netlist of the dualrail run's cells; run signoff first")
    found, inside = {}, None
    for line in source.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            inside = words[1]
            found[inside] = []
        if inside:
            found[inside].append(line)
            if words[:1] == [".ends"]:
                inside = None
    missing = [name for name in names if name not in found or found[name][-1].split()[:1] != [".ends"]]
    if missing:
        raise StudyError(f"{source}: no whole .subckt {', '.join(missing)}")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {', '.join(names)} from {source}\n" + "\n".join(line for name in names for line in found[name]) + "\n")
    return target


def header(candidate, corner, kit):
    return [f"* {candidate.label} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
            f'.lib "{MODELS}" {corner.process}',
            f'.include "{Path(kit).resolve()}"',
            f'.include "{candidate.path.resolve()}"',
            f".temp {corner.temp:g}"]


def device(gate):
    for one in dualrail.DEVICES:
        if one.name == gate:
            return one
    raise StudyError(f"{gate}: not in the dualrail bench")


def cap_deck(candidate, corner, kit):
    """Each input pin ramped from a source of its own, the other pins low, so that no rail switches."""
    cell = library.CELLS[candidate.gate]
    start, ramp, keep = CAP_RAMP_NS
    lines = [f"input capacitance of {candidate.label}"] + header(candidate, corner, kit)
    lines += [f".param vdd={corner.vdd:g}", "vpwr vpwr 0 {vdd}"]
    for pin in cell.inputs:
        nets = {other: "0" for other in cell.inputs}
        nets[pin] = f"in_{pin.lower()}"
        nets.update({rail: f"{rail.lower()}_{pin.lower()}" for rail in cell.outputs})
        nets.update({"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"})
        lines.append(f"x_{pin.lower()} {' '.join(nets[port] for port in cell.ports)} {candidate.gate}")
        lines.append(f"v_{pin.lower()} in_{pin.lower()} 0 pwl(0 0 {start}n 0 {start + ramp}n {{vdd}} "
                     f"{start + ramp + keep}n {{vdd}} {start + 2 * ramp + keep}n 0 {start + 2 * ramp + 2 * keep}n 0)")
    currents = " ".join(f"i(v_{pin.lower()})" for pin in cell.inputs)
    stop = start + 2 * ramp + 2 * keep
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:g}n 0 1p",
              f"wrdata {CAP_WAVEFORM} {currents}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_caps(folder, cell, vdd):
    """Charge into each pin over its rising and over its falling edge, the greater over VPWR, in fF."""
    waveform = Waveform.read(Path(folder) / CAP_WAVEFORM)
    start, ramp, keep = (value * 1e-9 for value in CAP_RAMP_NS)
    found = {}
    for pin in cell.inputs:
        vector = f"i(v_{pin.lower()})"
        rising = charge(waveform, vector, start - ramp, start + ramp + keep)
        falling = -charge(waveform, vector, start + ramp + keep - ramp, start + 2 * ramp + 2 * keep)
        if rising <= 0 or falling <= 0:
            raise MeasureError(f"{waveform.source}: {pin} takes {rising:.3g} C rising and {falling:.3g} C falling")
        found[pin] = max(rising, falling) / vdd * 1e15
    return found


def run(folder, text):
    prepare(folder, text)
    text, returncode = batch(folder)
    check_log(text, returncode, folder / "ngspice.log")


# jobs

def speed_job(figures, corner, load, folder, kit):
    def job():
        candidate = figures.candidate
        one = device(candidate.gate)
        text = dualrail.deck(devices=[one], header=header(candidate, corner, kit) + [f".param vdd={corner.vdd:g}"],
                             same_loads=(load == "same"))
        run(folder, text)
        figures.speed[corner.name, load] = dualrail.measure(folder, corner.vdd, devices=[one])
    return job


def cap_job(figures, corner, folder, kit):
    def job():
        run(folder, cap_deck(figures.candidate, corner, kit))
        figures.caps = read_caps(folder, library.CELLS[figures.candidate.gate], corner.vdd)
    return job


def hold_job(figures, corner, folder):
    def job():
        candidate = figures.candidate
        session = HoldSession(candidate.label, KNOWN[corner], {candidate.gate: str(candidate.path)},
                              [candidate.gate], folder).run()
        figures.holds[corner] = hold.worst(session.holds, lambda one: one.end_pct).end_pct
    return job


def write_job(figures, corner, folder):
    def job():
        candidate = figures.candidate
        netlist = Netlist.read(candidate.path, candidate.gate)
        results = WriteStudy(library.CELLS[candidate.gate], netlist, corner, folder).simulate()
        figures.writability[corner.name] = min(result.margin for result in results)
    return job


def jobs(figures, runs, kit):
    name = f"{figures.candidate.gate}_{figures.candidate.variant}_{figures.candidate.source}"
    found = []
    for corner in SPEED_CORNERS:
        for load in LOADS:
            found.append(speed_job(figures, LOCKED[corner], load, runs / f"{name}_speed_{corner}_{load}", kit))
    found.append(cap_job(figures, LOCKED["tt"], runs / f"{name}_caps", kit))
    for corner in HOLD_CORNERS:
        found.append(hold_job(figures, corner, runs / f"{name}_hold_{corner}"))
    for corner in WRITE_CORNERS:
        found.append(write_job(figures, corner, runs / f"{name}_write_{corner.name}"))
    return found


def static(figures, drawn_variant, drawn_path):
    """Switch level, transistors and columns; an extracted netlist is judged by the schematic that LVS matched it to."""
    candidate = figures.candidate
    schematic = candidate.path if candidate.source == "schematic" else Path(f"cells/{candidate.gate}.spice")
    rows = switchlevel.check(library.CELLS[candidate.gate], schematic)
    figures.switch_faults = sum(len(found) for _, _, found in rows)
    figures.transistors = len(fets(schematic, candidate.gate))
    figures.columns = columns(candidate, drawn_variant, drawn_path)


# second method: the characteriser's pin capacitance of the drawn gate

def liberty_caps(path, gate):
    """Input capacitance of each pin in fF, from a Liberty file."""
    try:
        return {pin: value * 1e3 for pin, value in collect(library.CELLS[gate], read(path)).capacitance.items()}
    except (FiguresError, OSError) as error:
        raise StudyError(f"{path}: {error}") from None


def agreement(study, characterised, where):
    """(pin, study, Liberty, ratio) of each pin; fails where the two lie outside AGREE of each other."""
    rows = []
    for pin in sorted(study):
        if pin not in characterised:
            raise StudyError(f"{where}: the Liberty has no capacitance for {pin}")
        ratio = study[pin] / characterised[pin]
        if not AGREE[0] <= ratio <= AGREE[1]:
            raise StudyError(f"{where}: {pin} takes {study[pin]:.2f} fF in the study and {characterised[pin]:.2f} fF "
                             f"in the Liberty, a ratio of {ratio:.2f} outside {AGREE[0]} to {AGREE[1]}")
        rows.append((pin, study[pin], characterised[pin], ratio))
    return rows


# judgement and report

def needed(table, key, what):
    if key not in table:
        raise StudyError(f"{what}: not measured")
    return table[key]


def passes(figures, bounds):
    """Reasons a variant cannot be chosen; none when it can. A figure that was not measured fails the study."""
    label = figures.candidate.label
    reasons = []
    if figures.switch_faults is None:
        raise StudyError(f"{label}: no switch-level result")
    if figures.switch_faults:
        reasons.append(f"switch level: {figures.switch_faults} violations")
    bound = needed(bounds, figures.candidate.gate, f"the hold row of {figures.candidate.gate}")
    for corner in HOLD_CORNERS:
        droop = needed(figures.holds, corner, f"{label}, hold at {corner}")
        if droop > bound:
            reasons.append(f"hold at {corner}: {droop:.2f} % over {bound:g} %")
    for corner in WRITE_CORNERS:
        margin = needed(figures.writability, corner.name, f"{label}, writability at {corner.name}")
        if margin <= 0:
            reasons.append(f"writability at {corner.name}: margin {margin * 1000:.0f} mV")
    for corner in SPEED_CORNERS:
        for load in LOADS:
            values = needed(figures.speed, (corner, load), f"{label}, dualrail at {corner} with {load} loads")
            for rule in ("early", "late", "rails11"):
                count = needed(values, f"{figures.candidate.gate}_{rule}", f"{label}, {rule} at {corner}")
                if count:
                    reasons.append(f"{rule} {count} at {corner}, {load} loads")
    number, how = figures.columns
    if number is None:
        raise StudyError(f"{label}: no column count")
    if number > LIMIT_COLUMNS:
        reasons.append(f"{number} columns ({how}) over {LIMIT_COLUMNS}")
    return reasons


def choose(found, bounds):
    """The eligible variant of least cycle at tt with the bench's loads; None when none is eligible."""
    eligible = [one for one in found if not passes(one, bounds)]
    if not eligible:
        return None
    return min(eligible, key=lambda one: (cycle(one, "tt", "bench"), one.candidate.variant))


def value(figures, corner, load, figure):
    key = f"{figures.candidate.gate}_{figure}"
    values = figures.speed.get((corner, load))
    if values is None or key not in values:
        raise StudyError(f"{figures.candidate.label}: no {figure} at {corner} with {load} loads")
    return values[key]


def cycle(figures, corner, load):
    return value(figures, corner, load, "cycle_ps")


def speed_table(found):
    headings = ["Variant", "Codeword tt", "Return tt", "Codeword ss", "Return ss",
                "Codeword tt, own loads", "Return tt, own loads", "Codeword ss, own loads", "Return ss, own loads"]
    lines = []
    for one in found:
        row = [one.candidate.variant if one.candidate.source == "schematic" else f"{one.candidate.variant}, extracted"]
        for load in LOADS:
            for corner in SPEED_CORNERS:
                row += [f"{value(one, corner, load, 'set_ps'):.0f}", f"{value(one, corner, load, 'return_ps'):.0f}"]
        lines.append(row)
    return simple_table(headings, lines)


def cost_table(found):
    headings = ["Variant", "Energy tt", "With drivers tt", "Energy ss", "With drivers ss",
                "A0", "A1", "B0", "B1", "Transistors", "Columns"]
    lines = []
    for one in found:
        row = [one.candidate.variant if one.candidate.source == "schematic" else f"{one.candidate.variant}, extracted"]
        for corner in SPEED_CORNERS:
            row += [f"{value(one, corner, 'bench', 'energy_fj'):.1f}", f"{value(one, corner, 'bench', 'energy_drivers_fj'):.1f}"]
        row += [f"{one.caps[pin]:.2f}" for pin in ("A0", "A1", "B0", "B1")]
        number, how = one.columns
        row += [str(one.transistors), f"{number}" if how == "drawn" else f"{number} ({how})"]
        lines.append(row)
    return simple_table(headings, lines)


def check_table(found, bounds):
    headings = ["Variant", "Switch level", "Hold tt", "Hold ss", "Hold sf", "Hold fs",
                "Writability ss", "Writability fs", "Writability sf", "Chosen from"]
    lines = []
    for one in found:
        row = [one.candidate.variant if one.candidate.source == "schematic" else f"{one.candidate.variant}, extracted"]
        row.append("pass" if not one.switch_faults else f"{one.switch_faults} violations")
        row += [f"{one.holds[corner]:.3f}" for corner in HOLD_CORNERS]
        row += [f"{one.writability[corner.name] * 1000:.0f}" for corner in WRITE_CORNERS]
        reasons = passes(one, bounds)
        row.append("yes" if not reasons else "no: " + "; ".join(reasons))
        lines.append(row)
    return simple_table(headings, lines)


def agreement_table(rows, liberty):
    lines = [f"The input capacitance of the drawn gate's extracted netlist beside the characteriser's in ``{liberty}``, "
             "in fF, as a second method for the study's figure.", ""]
    return lines + simple_table(["Pin", "Study", "Liberty", "Ratio"],
                                [[pin, f"{mine:.2f}", f"{theirs:.2f}", f"{ratio:.2f}"] for pin, mine, theirs, ratio in rows])


def ratio_table(mine, drawn_variant):
    """Codeword and return of the drawn gate's extracted netlist over its junction-annotated schematic."""
    pair = {one.candidate.source: one for one in mine if one.candidate.variant == drawn_variant}
    if set(pair) != {"schematic", "extracted"}:
        return []
    rows = []
    for corner in SPEED_CORNERS:
        row = [corner]
        for figure in ("set_ps", "return_ps"):
            drawn, schematic = (value(pair[source], corner, "bench", figure) for source in ("extracted", "schematic"))
            row += [f"{drawn:.0f}", f"{schematic:.0f}", f"{drawn / schematic:.2f}"]
        rows.append(row)
    lines = [f"The drawn gate's extracted netlist beside the schematic of {drawn_variant} with junction areas, "
             "with the bench's loads, in ps.", ""]
    return lines + simple_table(["Corner", "Codeword extracted", "Codeword schematic", "Ratio",
                                 "Return extracted", "Return schematic", "Ratio"], rows)


def node_table(found):
    lines = ["Internal nodes of the drawn gate, read from its extracted netlist beside the junction-annotated "
             "schematic of the drawn variant: wiring capacitance to the supplies and to every other net in fF, "
             "the largest of those couplings, and the drain and source area that the devices on the node carry.", ""]
    return lines + nodes.table(found)


def report(found, bounds, chosen, command, release, date, drawn_variant, agreements=None, liberty=None, sources=None,
           node_reports=None):
    lines = [
        f".. written by `{command}`; edit the study, not this",
        "",
        "Direct-logic speed study",
        "========================",
        "",
        "Each output rail of dl_and2_x1 and dl_xor2_x1 is a generalized C-element. The study compares two ways "
        "of holding the internal node high while its rail is low, and three reset stacks, on schematics that "
        "carry the junction areas the fet PCell draws (``python -m wisp_rail.studies.variants``), so that "
        "every variant, the drawn one included, is measured on the same terms. The chosen variant is then run "
        "again on its extracted netlist.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Variant",
        "     - Hold high",
        "     - Reset",
    ]
    for name in variants.every():
        hold_name, stack = variants.parse(name)
        lines += [f"   * - {name}", f"     - {variants.ABOUT[hold_name]}", f"     - {variants.ABOUT[stack]}"]
    lines += [
        "",
        f"The variant drawn when this page was written is {drawn_variant}. Delays are in ps from the last input's "
        "50 % crossing to the rail's, the worst over every codeword and order of the dualrail bench. The bench's "
        "loads are four kit inv_1 inputs on each output, and own loads are four inputs of the same variant "
        "(its A0 pin, the other pins low). The kit's buffers and loads are those that signoff extracted for "
        "its dualrail run. Energy is per four-phase cycle in fJ, from the circuit's own supply, "
        "and with its input buffers' supply added. Input capacitance is in fF at tt, the greater of the charge "
        "over the pin's rising and falling edges over VPWR, with the other pins low. Columns are measured for "
        "the drawn variant, and otherwise estimated as the drawn gate's columns per gate line times the gate "
        "lines that a one-row plan of the variant needs (per input, the greater of its n and p devices). Hold is the worse distance of an output from its rail after 100 us, in % "
        "of VPWR (sf and fs at 1.6 V and 100 C), and writability the least margin of a set or reset stack "
        "past the inverter's switching point, in mV. An estimate over the column limit excludes a variant, "
        "and no such variant was drawn.",
        "",
    ]
    if sources:
        lines += simple_table(["Netlists", "Path", "Written by"],
                              [[what, f"``{path}``", maker] for what, path, maker in sources]) + [""]
    for gate in variants.GATES:
        mine = [one for one in found if one.candidate.gate == gate]
        if not mine:
            continue
        pick = chosen.get(gate)
        lines += [gate, "-" * len(gate), ""]
        lines += speed_table(mine) + [""] + cost_table(mine) + [""] + check_table(mine, bounds) + [""]
        ratios = ratio_table(mine, drawn_variant)
        if ratios:
            lines += ratios + [""]
        if agreements and gate in agreements:
            lines += agreement_table(agreements[gate], liberty) + [""]
        if node_reports and gate in node_reports:
            lines += node_table(node_reports[gate]) + [""]
        if pick is None:
            lines += ["No variant meets every check and the column limit.", ""]
        else:
            lines += [f"Chosen: {pick.candidate.variant}, the least cycle at tt with the bench's loads among the "
                      f"variants that pass every check within {LIMIT_COLUMNS} columns.", ""]
    lines += [f"Run with {release} on {date}.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m wisp_rail.studies.dlspeed")
    parser.add_argument("--gates", default=",".join(variants.GATES))
    parser.add_argument("--variants", default=",".join(variants.every()))
    parser.add_argument("--drawn", default="_".join(variants.DRAWN), help="the variant that cells/ draws now")
    parser.add_argument("--extracted", default="build/extracted/{cell}.spice",
                        help="the drawn gates' extracted netlists, run beside the variants ('' for none)")
    parser.add_argument("--liberty", default="lib/wisp_rail__tt_025C_1v80.lib",
                        help="the drawn gates' Liberty at tt, whose pin capacitance is set beside the extracted run's")
    parser.add_argument("--kit", default="build/signoff/wisp_rail/spec/dualrail/tt/cells.spice",
                        help="a signoff dualrail run's cells, whose extracted kit buffer and load the decks take")
    parser.add_argument("--runs", default="build/study/dlspeed")
    parser.add_argument("--schematics", default="build/speed/variants")
    parser.add_argument("--report", default="build/doc/dl_speed.rst")
    parser.add_argument("--limits", default="signoff/wisp_rail.limits.toml")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        gates = args.gates.split(",")
        unknown = [gate for gate in gates if gate not in variants.GATES]
        if unknown:
            raise StudyError(f"--gates: {', '.join(unknown)} is not one of {', '.join(variants.GATES)}")
        names = args.variants.split(",")
        for name in names + [args.drawn]:
            variants.parse(name)
        bounds = limits(args.limits)
        runs = Path(args.runs)
        found = []
        for gate in gates:
            for name in names:
                path = Path(args.schematics) / gate / f"{name}.spice"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(variants.netlist(gate, name))
                found.append(Figures(Candidate(gate, name, path, "schematic")))
            if args.extracted:
                path = Path(args.extracted.format(cell=gate))
                if not path.is_file():
                    raise StudyError(f"{gate}: no extracted netlist {path}")
                found.append(Figures(Candidate(gate, args.drawn, path, "extracted")))
        for one in found:
            drawn_path = Path(args.schematics) / one.candidate.gate / f"{args.drawn}.spice"
            drawn_path.write_text(variants.netlist(one.candidate.gate, args.drawn))
            static(one, args.drawn, drawn_path)
        release = simulator()
        kit = kit_cells(args.kit, runs / "kit_cells.spice")
        every = [job for one in found for job in jobs(one, runs, kit)]
        with ThreadPoolExecutor(max_workers=args.jobs or cores()) as pool:
            for future in [pool.submit(job) for job in every]:
                future.result()
        chosen = {gate: choose([one for one in found if one.candidate.gate == gate
                                and one.candidate.source == "schematic"], bounds) for gate in gates}
        agreements = {one.candidate.gate: agreement(one.caps, liberty_caps(args.liberty, one.candidate.gate),
                                                    one.candidate.label)
                      for one in found if one.candidate.source == "extracted"}
        node_reports = {one.candidate.gate: nodes.measure(one.candidate.path,
                                                          Path(args.schematics) / one.candidate.gate / f"{args.drawn}.spice",
                                                          one.candidate.gate)
                        for one in found if one.candidate.source == "extracted"}
        command = shlex.join(["python", "-m", "wisp_rail.studies.dlspeed"] + argv)
        date = datetime.now(timezone.utc).date().isoformat()
        sources = [("variants", f"{args.schematics}/GATE/VARIANT.spice", "this study, from wisp_rail.studies.variants"),
                   ("kit buffer and load", args.kit, "signoff run, dualrail bench at tt")]
        if args.extracted:
            sources.append(("drawn gates", args.extracted.replace("{cell}", "GATE"), "signoff extract"))
        text = report(found, bounds, chosen, command, release, date, args.drawn, agreements, args.liberty, sources,
                      node_reports)
    except (StudyError, MeasureError, NetlistError, NgspiceError, variants.VariantError,
            switchlevel.UndecidedError, nodes.NodeError) as error:
        print(f"speed study failed: {error}", file=sys.stderr)
        return 1
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"{len(every)} runs in {time.monotonic() - began:.1f} s; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

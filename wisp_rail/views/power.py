"""doc/power.rst and doc/power.csv: iso_spc_x1 beside two of the kit's isolation cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .. import frame, library
from ..cells import DRAWN
from ..spice.netlist import NetlistError, transistors
from .figures import BENCH_HEADER, POWER_FIGURES, FiguresError, Library, collect, read
from .rst import heading, table
from .run import DEFAULT_RUN, PageError, bench_corners, command

COMMAND = "python -m wisp_rail.views.power"
CELL = "iso_spc_x1"
KIT = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
KIT_COUNT = 2
KIT_FOLDER = "libs.ref/sky130_fd_sc_hd"
LIBRARIES = {"tt": "lib/wisp_rail__tt_025C_1v80.lib", "ss": "lib/wisp_rail__ss_100C_1v60.lib"}
KIT_LIBRARIES = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}

# the library's rows in values.csv, and the bench's own figures in post.log
ROWS = {"down_out": "iso_spc_x1_down_out", "static": "iso_spc_x1_down_static", "up_out": "iso_spc_x1_up_out",
        "mid_static": "iso_spc_x1_mid_static", "mid_out": "iso_spc_x1_mid_out"}
OURS = {"down_out": "iso_spc_x1_down_out_pct", "static": "iso_spc_x1_static_na",
        "up_out": "iso_spc_x1_up_out_pct", "mid_static": "iso_spc_x1_mid_static_na",
        "mid_out": "iso_spc_x1_mid_out_pct"}
THEIRS = {"down_out": "kit_iso_down_out_pct", "static": "kit_iso_static_na", "up_out": "kit_iso_up_out_pct",
          "mid_static": "kit_iso_mid_static_na", "mid_out": "kit_iso_mid_out_pct"}
DECK_FIGURES = ("max_step_ns", "ramp_us")
# unit and decimals of each figure, whose label is the datasheet's
BENCH_ROWS = {"down_out": ("% of VPWR", 2), "up_out": ("% of VPWR", 2), "static": ("nA", 3),
              "mid_static": ("nA", 3), "mid_out": ("% of VPWR", 2)}

# one point of the tables for the delays: the middle of the library's x1 grid
SLEW_NS, LOAD_PF = 0.12, 0.006


def interpolate(axis, value, where):
    """Index and share between two neighbouring points of an axis; no extrapolation."""
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise PageError(f"{where}: {value} lies outside {axis[0]} to {axis[-1]}")
    for index in range(len(axis) - 1):
        if axis[index] <= value <= axis[index + 1]:
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])
    return len(axis) - 1, 0.0


def bilinear(grid, slew, load, where):
    """A table's value at one slew and load, straight between its four neighbouring points."""
    row, down = interpolate(grid.slews, slew, f"{where} slew")
    column, across = interpolate(grid.loads, load, f"{where} load")
    later = min(row + 1, len(grid.slews) - 1)
    right = min(column + 1, len(grid.loads) - 1)
    top = grid.at(row, column) * (1 - across) + grid.at(row, right) * across
    bottom = grid.at(later, column) * (1 - across) + grid.at(later, right) * across
    return top * (1 - down) + bottom * down


def worst_delays(figures, data, enable, where):
    """Greatest delay in ns, by (related pin kind, output edge), at the comparison point."""
    found = {}
    for arc in figures.arcs:
        if arc.pin == enable:
            kind = "enable"
        elif arc.pin in data:
            kind = "data"
        else:
            raise PageError(f"{where}: an arc from {arc.pin}, which is neither data nor enable")
        value = bilinear(arc.delay, SLEW_NS, LOAD_PF, f"{where} {arc.pin} to {arc.output}")
        key = (kind, arc.output_edge)
        found[key] = max(found.get(key, value), value)
    missing = [key for key in delay_keys() if key not in found]
    if missing:
        kind, edge = missing[0]
        raise PageError(f"{where}: no {kind} arc with the output {'rising' if edge == 'rise' else 'falling'}")
    return found


def delay_keys():
    return [(kind, edge) for kind in ("data", "enable") for edge in ("rise", "fall")]


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PageError("PDK_ROOT is not set, so the kit's cell can't be read")
    return Path(pdk) / "sky130A" / KIT_FOLDER


def group_text(text, opening, where):
    """One brace-delimited group of a Liberty file, from its opening line to its closing brace."""
    start = text.find(opening)
    if start < 0:
        raise PageError(f"{where}: no {opening}")
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise PageError(f"{where}: {opening} is never closed")


def kit_figures(corner):
    """The kit cell's Liberty figures at a corner; its 13 MB library is cut to the header and this cell."""
    path = kit_root() / "lib" / KIT_LIBRARIES[corner]
    if not path.is_file():
        raise PageError(f"no {path}")
    text = path.read_text()
    first_cell = text.find("\n    cell (")
    if first_cell < 0:
        raise PageError(f"{path}: no cell")
    cut = text[:first_cell] + "\n" + group_text(text, f'cell ("{KIT}")', str(path)) + "\n}\n"
    try:
        group = parse_liberty(cut)
    except Exception as error:
        raise PageError(f"{path}: {error}") from error
    kit_cell = library.Cell(KIT, ("A", "SLEEP"), ("X",), function={"X": "A & !SLEEP"}, isolation="SLEEP")
    templates = {str(template.args[0]).strip('"'): template for kind in ("lu_table_template", "power_lut_template")
                 for template in group.get_groups(kind)}
    lib = Library(str(path), str(group.args[0]).strip('"'), "", corner, float(group["nom_voltage"]),
                  float(group["nom_temperature"]), group, templates)
    try:
        return collect(kit_cell, lib), kit_cell
    except FiguresError as error:
        raise PageError(str(error)) from error


def our_figures(corner, root):
    cell = library.CELLS[CELL]
    try:
        return collect(cell, read(Path(root) / LIBRARIES[corner])), cell
    except FiguresError as error:
        raise PageError(str(error)) from error


def lef_area(path, name):
    text = Path(path).read_text() if Path(path).is_file() else ""
    macro = re.search(rf"MACRO {re.escape(name)}\b(.*?)END {re.escape(name)}", text, re.S)
    if not macro:
        raise PageError(f"{path} has no MACRO {name}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1))
    if not size:
        raise PageError(f"{path}: {name} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


def sizes(root):
    ours = lef_area(Path(root) / "lef" / f"{CELL}.lef", CELL)
    drawn = frame.width(DRAWN[CELL].COLUMNS) * frame.HEIGHT
    if abs(ours - drawn) > 1e-6:
        raise PageError(f"lef/{CELL}.lef gives {ours} um2 but the drawn cell is {drawn} um2")
    theirs = lef_area(kit_root() / "lef" / "sky130_fd_sc_hd.lef", KIT)
    try:
        count = transistors(Path(root) / "cells" / f"{CELL}.spice", CELL)
        kit_count = transistors(kit_root() / "spice" / "sky130_fd_sc_hd.spice", KIT)
    except NetlistError as error:
        raise PageError(str(error)) from error
    return {"area": (ours, KIT_COUNT * theirs), "transistors": (count.total, KIT_COUNT * kit_count.total)}


@dataclass
class Bench:
    where: str
    name: str
    vdd: float
    temp: float
    ours: dict
    theirs: dict
    deck: dict
    netlists: dict
    folder: Path


def benches(run):
    """Each corner of the powerdown bench in a run: our rows from values.csv, the rest from its logs."""
    rows = {row: OURS[key] for key, row in ROWS.items()}
    printed = list(OURS.values()) + list(THEIRS.values())
    corners = bench_corners(run, "powerdown", rows, printed, DECK_FIGURES, (CELL, KIT))
    return [Bench(one.where, one.name, one.vdd, one.temp, {key: one.figures[name] for key, name in OURS.items()},
                  {key: one.figures[name] for key, name in THEIRS.items()},
                  {name: one.figures[name] for name in DECK_FIGURES}, one.netlists, one.folder) for one in corners]


def fixed(value, places):
    return f"{value:.{places}f}"


def timing_rows(corner, root):
    ours, cell = our_figures(corner, root)
    theirs, kit_cell = kit_figures(corner)
    mine = worst_delays(ours, [pin for pin in cell.inputs if pin != cell.isolation], cell.isolation, CELL)
    kits = worst_delays(theirs, ["A"], "SLEEP", KIT)
    labels = {("data", "rise"): "Data to output, output rising", ("data", "fall"): "Data to output, output falling",
              ("enable", "rise"): "ISO low to output rising", ("enable", "fall"): "ISO high to output falling"}
    rows = [[labels[key], "ps", fixed(mine[key] * 1e3, 1), fixed(kits[key] * 1e3, 1)] for key in delay_keys()]
    capacitance = [["Data input capacitance", "fF", fixed(max(ours.capacitance[pin] for pin in cell.inputs
                                                              if pin != cell.isolation) * 1e3, 2),
                    fixed(theirs.capacitance["A"] * 1e3, 2)],
                   ["Enable input capacitance", "fF", fixed(ours.capacitance[cell.isolation] * 1e3, 2),
                    fixed(KIT_COUNT * theirs.capacitance["SLEEP"] * 1e3, 2)]]
    return rows + capacitance, ours.library, theirs.library


def page(runs, root="."):
    if not runs:
        raise PageError("no run given")
    every = [bench for run in runs for bench in benches(run)]
    size = sizes(root)
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f".. written by `{COMMAND} {sources}` from the runs' spec/values.csv and powerdown logs, the Liberty "
             "files, the LEF and the schematics; edit those, not this", ""]
    lines += heading("Power domains", "=")
    lines += [
        "iso_spc_x1 stands where a dual-rail pair enters from a domain that can be switched off while VPWR stays "
        "up. While ISO is low each output rail follows its input. While ISO is high both rails are held at 0, "
        "the spacer, by the VPWR domain alone, so the datapath behind the cell sees an empty token however the "
        "sending domain powers down or up. Each data input drives a NAND with the inverted ISO, whose series "
        "nFET is off while ISO is high, so a data input at 0 V, at any level between the rails or left floating "
        "draws no crowbar current. Each output is a NOR of that NAND and ISO itself, so an nFET pulls the output "
        "low as soon as VPWR can turn it on during power-up.", "",
        f"The kit's isolation cell {KIT} serves one rail, so two of them are set beside one iso_spc_x1. "
        "Their area is that of the kit's LEF and their transistors are counted in the kit's SPICE netlist.", ""]

    lines += heading("Area and transistors", "-")
    lines += table(["Figure", "iso_spc_x1", f"two {KIT}"], [
        ["Area (um2)", f"{size['area'][0]:.2f}", f"{size['area'][1]:.2f}"],
        ["Transistors", str(size["transistors"][0]), str(size["transistors"][1])],
    ], [30, 14, 20])

    lines += heading("Bench", "-")
    lines += [
        "The powerdown bench (``benches/powerdown.sp``) runs three set-ups of iso_spc_x1, and the same three of "
        "the kit pair, side by side in one transient, each on its own VPWR source. In the first, ISO is high and "
        "the inverters that drive the data inputs lose their supply, which ramps from the corner's VPWR to 0 V "
        "in 100 us and stays there. In the second, the input domain stays at 0 V while the cell's own VPWR, with "
        "ISO tied to it, ramps up from 0 V in 100 us. In the third, ISO is high and both data inputs are held at "
        "half of VPWR, the level a floating input can settle at. Output excursions are given in % of the "
        "corner's VPWR. Static currents are read from the cell's VPWR source at the end of its hold.", ""]
    for bench in every:
        lines += heading(f"Figures at {bench.name} ({bench.vdd:.2f} V, {bench.temp:g} C)", "-")
        netlist = {"layout": "extracted", "schematic": "schematic"}
        lines += [f"The bench figures come from the ``{command(Path(bench.folder).parents[2])}`` in "
                  f"``{Path(bench.folder).parents[2]}``, on the {netlist[bench.netlists[CELL]]} netlist of "
                  f"iso_spc_x1 and the {netlist[bench.netlists[KIT]]} netlist of the kit's cell, with a time "
                  f"step of at most {bench.deck['max_step_ns']:g} ns. The delays are read from the Liberty "
                  f"tables at an input slew of {SLEW_NS * 1e3:.0f} ps and a load of {LOAD_PF * 1e3:g} fF, "
                  "from the library's own file and the kit's file of the same corner. The kit's tables are the "
                  "ones it ships, not runs of this project.", ""]
        rows = [[POWER_FIGURES[key], unit, fixed(bench.ours[key], places), fixed(bench.theirs[key], places)]
                for key, (unit, places) in BENCH_ROWS.items()]
        timing, ours, theirs = timing_rows(bench.name, root)
        lines += table(["Figure", "Unit", "iso_spc_x1", f"two {KIT}"], rows + timing, [34, 10, 12, 18])
        lines += [f"Liberty: ``{LIBRARIES[bench.name]}`` and the kit's ``{KIT_LIBRARIES[bench.name]}``.", ""]
    return "\n".join(lines).rstrip("\n") + "\n", every


def figures_file(runs, every):
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f"# written by `{COMMAND} {sources}` from the runs' powerdown bench; edit those, not this"]
    rows = [BENCH_HEADER]
    for bench in every:
        for key, (unit, places) in BENCH_ROWS.items():
            rows.append([CELL, bench.name, key, fixed(bench.ours[key], places),
                         "%" if unit.startswith("%") else unit, bench.netlists[CELL]])
    return "\n".join(lines + [",".join(row) for row in rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", action="append", help=f"a signoff run's folder, once per run (default {DEFAULT_RUN})")
    parser.add_argument("--to", default="doc", help="folder of power.rst and power.csv")
    args = parser.parse_args(argv)
    runs = args.run or [DEFAULT_RUN]
    try:
        text, every = page(runs)
    except (PageError, FiguresError) as error:
        print(f"power page failed: {error}", file=sys.stderr)
        return 1
    folder = Path(args.to)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "power.rst").write_text(text)
    (folder / "power.csv").write_text(figures_file(runs, every))
    print(f"wrote {folder / 'power.rst'} and {folder / 'power.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

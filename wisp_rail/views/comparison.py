"""doc/comparison.rst: transistor counts and dualrail figures beside the reference document's and the kit references'."""

import argparse
import json
import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .. import library
from ..benches import dualrail, hold
from ..spice.netlist import Count, NetlistError, transistors
from .rst import heading, table
from .run import (DEFAULT_RUN, NETLISTS, PageError, command, conditions, hold_benches, hold_cells, hold_figure, number,
                  read_figures, read_values, simulated)

COMMAND = "python -m wisp_rail.views.comparison"
DOCUMENT = "Area and Speed Oriented Implementations of Asynchronous Logic Operating Under Strong Constraints"
# the document's page "Comparison": transistors of a Direct-logic gate and of its DIMS equivalent, by inputs
REFERENCE = {2: (22, 24), 3: (34, 64)}
KIT_SPICE = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LEF = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
# kit cells of each reference circuit, with how many of each
KIT_CELLS = {name: Counter(part.cell for part in parts) for name, parts in dualrail.KIT_CIRCUITS.items()}
# the library's cell set beside the kit references
AGAINST = ("dl_and2_x1", "kit_and2_or2", "kit_dims_and2")
STYLES = {"c2_x1": "Muller C-element", "dl_and2_x1": "Direct logic", "dl_xor2_x1": "Direct logic",
          "kit_and2_or2": "kit, single-rail", "kit_dims_and2": "kit, DIMS"}
LABELS = {"kit_and2_or2": "and2_1 plus or2_1", "kit_dims_and2": "4 maj3_1 plus or3_1"}
DECK_FIGURES = ("input_ramp_ps", "max_step_ps")


@dataclass
class Corner:
    run: Path
    name: str
    vdd: float
    temp: float
    netlists: dict
    figures: dict
    folder: Path

    def figure(self, name):
        if name not in self.figures:
            raise PageError(f"{self.folder / 'post.log'} has no {name}")
        return self.figures[name]


def rows(device):
    return ["early", "late"] + ["rails11"] * bool(device.pairs)


def cells():
    return [device for device in dualrail.DEVICES if device.name in library.CELLS]


def corners(run):
    """Every corner of a run, its rows from spec/values.csv and its other figures from the bench's own files."""
    run = Path(run)
    names = {f"{device.name}_{kind}" for device in cells() for kind in rows(device)}
    values = read_values(run / "spec" / "values.csv", names)
    wheres = list(dict.fromkeys(where for _, where in values))
    if not wheres:
        raise PageError(f"{run / 'spec' / 'values.csv'} holds no row of the dualrail bench")
    found = []
    for where in wheres:
        folder = run / "spec" / "dualrail" / re.sub(r"[^\w.+-]", "_", where)
        figures = read_figures(folder / "post.log") | read_figures(folder / "run.log", DECK_FIGURES)
        name, vdd, temp = conditions(folder / "run.sp")
        netlists = {device.name: simulated(folder / "cells.spice", device.name) for device in cells()}
        for reference, kit_cells in KIT_CELLS.items():
            kinds = {simulated(folder / "cells.spice", cell) for cell in kit_cells}
            if len(kinds) != 1:
                raise PageError(f"{folder / 'cells.spice'}: some kit cells of {label(reference)} are extracted "
                                      "and some are not")
            netlists[reference] = kinds.pop()
        # values.csv marks every row of a session schematic where any of its cells is one
        session = "schematic" if "schematic" in netlists.values() else "layout"
        for device in cells():
            for row in (f"{device.name}_{kind}" for kind in rows(device)):
                if (row, where) not in values:
                    raise PageError(f"{run / 'spec' / 'values.csv'} has no {row} at {where}")
                value, netlist = values[row, where]
                if netlist != session:
                    raise PageError(f"{run}: {row} at {where} is on the {netlist} netlist in values.csv, but "
                                          f"{folder / 'cells.spice'} holds {'no' if session == 'layout' else 'a'} "
                                          "schematic")
                if figures.get(row) != value:
                    raise PageError(f"{run}: {row} at {where} is {value:g} in values.csv but "
                                          f"{figures.get(row)} in {folder / 'post.log'}")
        found.append(Corner(run, name, vdd, temp, netlists, figures, folder))
    return found


def kit_file(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PageError("PDK_ROOT is not set, so the kit references can't be counted")
    return Path(pdk) / "sky130A" / name


def counts(root="."):
    found = {}
    for device in cells():
        found[device.name] = transistors(Path(root) / "cells" / f"{device.name}.spice", device.name)
    kit = kit_file(KIT_SPICE)
    for name, kit_cells in KIT_CELLS.items():
        parts = {cell: transistors(kit, cell) for cell in kit_cells}
        found[name] = Count(sum(parts[cell].nfet * many for cell, many in kit_cells.items()),
                            sum(parts[cell].pfet * many for cell, many in kit_cells.items()))
    return found


def lef_area(path, cell):
    """Area in um2 from the SIZE line of a cell's MACRO in a LEF file."""
    if not path.is_file():
        raise PageError(f"no {path}")
    text = path.read_text(errors="replace")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise PageError(f"{path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    if not size:
        raise PageError(f"{path}: MACRO {cell} has no SIZE line")
    width, height = (number(value, f"{path}: SIZE of {cell}") for value in size.groups())
    if width <= 0 or height <= 0:
        raise PageError(f"{path}: MACRO {cell} is {width:g} by {height:g} um")
    return width * height


def run_areas(run, names):
    """Our cells' areas in um2 from a signoff run's report.json."""
    path = Path(run) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
        found = {name: figures[f"{name}.area_um2"] for name in names}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PageError(f"{path}: no area of {', '.join(names)} ({error})") from None
    return {name: number(str(value), f"{path}: {name}.area_um2") for name, value in found.items()}


def areas(run, root="."):
    """The area of each circuit that is set beside the kit references, and where ours was read."""
    ours = [name for name in AGAINST if name in library.CELLS]
    if command(run) == "signoff run":
        found, source = run_areas(run, ours), f"``{Path(run) / 'report.json'}``"
    else:
        found = {name: lef_area(Path(root) / "lef" / f"{name}.lef", name) for name in ours}
        source = "the library's LEF (``lef/NAME.lef``), as ``signoff sim`` leaves no report.json"
    lef = kit_file(KIT_LEF)
    for name in AGAINST:
        if name in KIT_CELLS:
            found[name] = sum(lef_area(lef, cell) * many for cell, many in KIT_CELLS[name].items())
    return found, source


def label(name):
    return LABELS.get(name, name)


def whole(value):
    return f"{value:.0f}"


def count_section(found):
    lines = heading("Transistors", "-")
    lines += [f"The library's cells are counted in their schematics (``cells/NAME.spice``) and the kit references in the "
              f"kit's ``{KIT_SPICE}``. The document's counts are those of its page \"Comparison\" at two inputs.", ""]
    body = []
    for device in dualrail.DEVICES:
        count = found[device.name]
        inputs = f"{len(device.groups)} pairs" if device.pairs else f"{len(device.groups)} single-rail"
        direct, dims = REFERENCE[2] if device.name.startswith("dl_") else ("", "")
        body.append([label(device.name), STYLES[device.name], inputs, str(count.nfet), str(count.pfet),
                     str(count.total), str(direct), str(dims)])
    lines += table(["Circuit", "Style", "Inputs", "nFETs", "pFETs", "Transistors", "Document, Direct logic",
                    "Document, DIMS"], body, [14, 14, 10, 7, 7, 10, 12, 12])
    direct, dims = REFERENCE[3]
    lines += [f"At three inputs the document gives {direct} transistors for Direct logic against {dims} for DIMS. "
              "No three-input cell is in the dualrail bench. The document's delays are in a unit that its "
              "slides do not state, so they are not set beside ours.", ""]
    return lines


def corner_section(corner):
    lines = heading(f"Figures at {corner.name} ({corner.vdd:.2f} V, {corner.temp:g} C)", "-")
    lines += [f"From the ``{command(corner.run)}`` in ``{corner.run}``: the rows early, late and "
              f"both rails high of the library's cells from its ``spec/values.csv``, the other figures from "
              f"``{corner.folder.relative_to(corner.run)}/post.log``. The inputs reached the cell pins with "
              f"a slew of up to {corner.figure('input_slew_ps'):.0f} ps (20 % to 80 %) from ramps of "
              f"{corner.figure('input_ramp_ps'):.0f} ps, and the time step was at most "
              f"{corner.figure('max_step_ps'):.0f} ps.", ""]
    plans = dualrail.plans()
    body = []
    for device in dualrail.DEVICES:
        name = device.name
        rails = whole(corner.figure(f"{name}_rails11")) if device.pairs else ""
        body.append([label(name), NETLISTS[corner.netlists[name]], f"{corner.figure(f'{name}_set_ps'):.1f}",
                     f"{corner.figure(f'{name}_return_ps'):.1f}", f"{corner.figure(f'{name}_cycle_ps'):.1f}",
                     str(len(plans[name])), whole(corner.figure(f"{name}_early")),
                     whole(corner.figure(f"{name}_late")), rails])
    return lines + table(["Circuit", "Netlist", "Codeword delay (ps)", "Return delay (ps)", "Cycle (ps)", "Sequences",
                          "Early", "Late", "Both rails high (samples)"], body, [14, 9, 10, 10, 10, 9, 7, 7, 10])


def against_section(every, found, area, source):
    lines = heading("Direct logic against the kit", "-")
    lines += [
        "dl_and2_x1 beside the two dual-rail ANDs that a designer would build from the kit: the single-rail pair, "
        "and the DIMS AND of four sky130_fd_sc_hd__maj3_1, each wired as a C-element with X back on C, for the "
        "minterms A1 B1, A0 B0, A0 B1 and A1 B0, where the A1 B1 element drives Y1 and a sky130_fd_sc_hd__or3_1 of "
        "the other three drives Y0. The energy is that drawn from the circuit's own supply per four-phase cycle, "
        f"and with drivers adds that of its input buffers. The area of dl_and2_x1 is read from {source}. The kit "
        f"cells' areas come from the SIZE lines of the kit's ``{KIT_LEF}``.", ""]
    body = []
    for corner in every:
        for name in AGAINST:
            body.append([label(name), f"{corner.name} ({corner.vdd:.2f} V, {corner.temp:g} C)",
                         NETLISTS[corner.netlists[name]], f"{corner.figure(f'{name}_set_ps'):.1f}",
                         f"{corner.figure(f'{name}_return_ps'):.1f}", f"{corner.figure(f'{name}_cycle_ps'):.1f}",
                         f"{corner.figure(f'{name}_energy_fj'):.1f}", f"{corner.figure(f'{name}_energy_drivers_fj'):.1f}",
                         f"{area[name]:.2f}", str(found[name].total)])
    return lines + table(["Circuit", "Corner", "Netlist", "Codeword delay (ps)", "Return delay (ps)", "Cycle (ps)",
                          "Energy (fJ per cycle)", "With drivers (fJ per cycle)", "Area (um2)", "Transistors"],
                         body, [16, 16, 9, 9, 9, 9, 9, 9, 8, 8])


def page(runs, root="."):
    if not runs:
        raise PageError("no run given")
    every = [corner for run in runs for corner in corners(run)]
    try:
        found = counts(root)
    except NetlistError as error:
        raise PageError(str(error)) from error
    area, source = areas(runs[0], root)
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f".. written by `{COMMAND} {sources}` from the runs' spec/values.csv and dualrail logs and from the "
             "schematics; edit those, not this", ""]
    lines += heading("Comparison", "=")
    lines += [
        "The Direct-logic cells build each output rail as one generalized C-element, set by the minterms of that "
        "rail and reset once every input is back at the spacer. This page sets their transistor counts and the "
        f"figures of the dualrail bench beside the counts of *{DOCUMENT}* (page \"Comparison\") and beside two "
        "references built from the kit: the single-rail pair, in which sky130_fd_sc_hd__and2_1 drives Y1 and "
        "sky130_fd_sc_hd__or2_1 drives Y0, and a DIMS AND of sky130_fd_sc_hd__maj3_1 C-elements and a "
        "sky130_fd_sc_hd__or3_1. The counts are compared and are not pass marks.", ""]
    plain = [label(device.name) for device in dualrail.DEVICES
             if any(corner.netlists[device.name] == "schematic" for corner in every)]
    if plain:
        lines += [f"Note that the figures of {', '.join(plain)} below were simulated on schematics, not on extracted "
                  "layouts, so they are not sign-off figures.", ""]
    simulated_only = [run for run in runs if command(run) == "signoff sim"]
    if simulated_only:
        which = "The" if len(simulated_only) == len(runs) else "Some"
        lines += [f"{which} figures below come from ``signoff sim``, which is not a sign-off.", ""]
    lines += count_section(found)

    lines += heading("Bench", "-")
    lines += [
        "The dualrail bench (``benches/dualrail.sp``) takes every cell through every codeword, every order of "
        "arrival and every order of return, from the spacer and back. Each input is driven through a "
        "sky130_fd_sc_hd__buf_1, and each output rail drives four sky130_fd_sc_hd__inv_1 inputs. Each circuit and "
        "its buffers have supplies of their own, and the loads share VPWR. A delay is "
        "taken from the last input's 50 % crossing to the 50 % crossing of the output rail. The cycle is the "
        "worst codeword delay plus the worst return delay, which is the part of the four-phase cycle that the "
        "gate itself adds.", "",
        "A sequence is early where an output rail rises through 10 % of VPWR before the last input arrives, and "
        "late where a high rail falls through 90 % of VPWR before the last input returns. Both rails high counts "
        "the simulator's samples at which both rails of an output pair are above half of VPWR. The kit pair is "
        "not delay-insensitive. Its or2_1 rail rises as soon as one pair holds a 0 and, where only one pair does, "
        "falls as soon as that pair returns. Its and2_1 rail falls on the first input to return. Its early and "
        "late counts are therefore not zero, and its delays from the last input can be negative. The kit's DIMS AND "
        "is delay-insensitive, as ours are.", "",
        "The energy per cycle is the charge drawn from a circuit's own supply from the start of its first sequence to "
        "the end of its last, times VPWR, over its number of sequences, each of which is one four-phase cycle. It "
        "includes the charging of the four load inputs on each rail.", ""]
    for corner in every:
        lines += corner_section(corner)
    lines += against_section(every, found, area, source)
    lines += hold_section(runs)
    return "\n".join(lines).rstrip("\n") + "\n"


def hold_section(runs):
    every = [(run, bench) for run in runs for bench in hold_benches(run)]
    lines = heading("Hold", "-")
    lines += [
        f"The hold bench (``benches/hold.sp``) holds each state-holding cell for {hold.HOLD_US:g} us in every state "
        "that the four-phase protocol reaches and in which a rail holds: inputs partly arrived with the rails low, "
        "inputs partly returned with a rail high, and, for the Direct-logic gates, a codeword with the other rail "
        f"held low. Each held rail is unloaded but for {hold.COUPLING_FF} fF to an aggressor that swings rail to "
        f"rail every {hold.AGGRESSOR_US:g} us. Distances are in % of VPWR, the worst over the states and rails of "
        "the cell. The row's figure is the distance of the held output at the end. During the hold the aggressor's "
        "edges move the output for a moment, which the second column gives. The last column is the internal node "
        "that drives the output, at the end.", ""]
    states = {}
    for _, state in hold.plan():
        states[state.cell] = states.get(state.cell, 0) + 1
    body = []
    for run, bench in every:
        for name in hold_cells():
            body.append([name, f"{bench.name} ({bench.vdd:.2f} V, {bench.temp:g} C)", NETLISTS[bench.netlists[name]],
                         str(states[name]), f"{hold_figure(bench, name, 'droop'):.3f}",
                         f"{hold_figure(bench, name, 'worst'):.2f}", f"{hold_figure(bench, name, 'node'):.3f}"])
    lines += table(["Cell", "Corner", "Netlist", "States", "Output at end (%)", "Output during (%)",
                    "Node at end (%)"], body, [12, 20, 9, 6, 10, 10, 10])
    folders = ", ".join(f"``{bench.folder.relative_to(run)}``" for run, bench in every)
    lines += [f"From the ``{command(every[0][0])}`` folders {folders}. The time step was at most "
              f"{every[0][1].figures['max_step_ns']:.0f} ns and the input ramps "
              f"{every[0][1].figures['input_ramp_ps']:.0f} ps.", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"{COMMAND}")
    parser.add_argument("--run", action="append", help=f"a signoff run's folder, once per run (default {DEFAULT_RUN})")
    parser.add_argument("--to", default="doc/comparison.rst")
    args = parser.parse_args(argv)
    try:
        text = page(args.run or [DEFAULT_RUN])
    except PageError as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 1
    Path(args.to).write_text(text)
    print(f"wrote {args.to}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

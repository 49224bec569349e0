"""Cell datasheets in reStructuredText, written from the Liberty libraries and the hand-written schematic."""

import csv
import re
from pathlib import Path

from ..library import SUPPLIES
from ..spice.netlist import NetlistError, transistors
from .figures import (BENCH_HEADER, HOLD_FIGURES, POWER_FIGURES, FiguresError, collect, number, origin, positive, read,
                      sources, text)
from .rst import heading, table

SUPPLY_ROLES = {
    "primary_power": "Power",
    "primary_ground": "Ground",
    "nwell": "Body of the pFETs (n-well)",
    "pwell": "Body of the nFETs (p-well)",
}


def fixed(value, places):
    written = f"{value:.{places}f}"
    return written[1:] if re.fullmatch(r"-0\.?0*", written) else written


def short(value):
    return f"{value:.4g}"


def when(condition):
    return f"``{condition.replace('&', ' & ').replace('|', ' | ')}``" if condition else "any"


def pin_table(cell, corners):
    first = corners[0]
    rows = []
    for name in cell.inputs:
        driven = [output for output in cell.outputs
                  if re.search(rf"\b{name}\b", " ".join([cell.set.get(output, ""), cell.reset.get(output, ""),
                                                           cell.function.get(output, "")]))]
        role = f"Input of {', '.join(driven)}" if driven else "Input"
        rows.append([name, "input", role] + [fixed(figures.capacitance[name] * 1e3, 2) for figures in corners])
    for name in cell.outputs:
        role = "Output, held between set and reset"
        if name not in cell.set:
            role = f"Output, ``{name} = {cell.function[name]}``"
        rows.append([name, "output", role] + [""] * len(corners))
    for name in SUPPLIES:
        kind = text(first.pins[name]["pg_type"])
        if kind not in SUPPLY_ROLES:
            raise FiguresError(f"{first.library.path} {cell.name}: {name} has pg_type {kind!r}")
        rows.append([name, "supply", SUPPLY_ROLES[kind]] + [""] * len(corners))
    header = ["Pin", "Direction", "Role"] + [f"Capacitance at {figures.library.corner} (fF)" for figures in corners]
    return table(header, rows, [8, 10, 30] + [14] * len(corners))


def limits(cell, corners):
    found = []
    for figures in corners:
        loads = {positive(figures.pins[name]["max_capacitance"], f"{figures.library.path} {name} max_capacitance")
                 for name in cell.outputs}
        slews = {positive(figures.pins[name]["max_transition"], f"{figures.library.path} {name} max_transition")
                 for name in cell.inputs + cell.outputs}
        found.append((min(loads) * 1e3, min(slews)))
    if len(set(found)) == 1:
        load, slew = found[0]
        return [f"Loads of up to {short(load)} fF and slews of up to {short(slew)} ns are allowed at all corners "
                "(max_capacitance and max_transition).", ""]
    return [" ".join(f"At {figures.library.corner}, loads of up to {short(load)} fF and slews of up to "
                     f"{short(slew)} ns are allowed." for figures, (load, slew) in zip(corners, found)), ""]


def function_table(cell):
    if not cell.sequential:
        rows = [[name, f"``{cell.function[name]}``"] for name in cell.outputs]
        return table(["Output", "Function"], rows, [10, 40])
    rows = []
    for name in cell.outputs:
        rows += [
            [name, f"``{cell.set[name]}``", "1 (set)"],
            [name, f"``{cell.reset[name]}``", "0 (reset)"],
            [name, "any other input", f"{name} (hold)"],
        ]
    return table(["Output", "Inputs", "Next state"], rows, [10, 30, 20])


def size_table(cell, corners, schematic):
    areas = {figures.area for figures in corners}
    if len(areas) != 1:
        raise FiguresError(f"{cell.name}: the libraries give the areas {sorted(areas)}")
    try:
        count = transistors(schematic, cell.name)
    except NetlistError as error:
        raise FiguresError(str(error)) from error
    lines = [f"The area is the Liberty ``area`` of {origin([figures.library for figures in corners])}. "
             f"The transistors are counted in the schematic ``{schematic}``.", ""]
    rows = [
        ["Area (um2)", f"{areas.pop():.6g}"],
        ["nFETs", str(count.nfet)],
        ["pFETs", str(count.pfet)],
        ["Transistors", str(count.total)],
    ]
    return lines + table(["Figure", "Value"], rows, [20, 20])


def thresholds(library):
    group = library.group
    delay = {group[f"{side}_threshold_pct_{edge}"] for side in ("input", "output") for edge in ("rise", "fall")}
    lower = {group[f"slew_lower_threshold_pct_{edge}"] for edge in ("rise", "fall")}
    upper = {group[f"slew_upper_threshold_pct_{edge}"] for edge in ("rise", "fall")}
    if len(delay) != 1 or len(lower) != 1 or len(upper) != 1:
        return {"Delay": "", "Output slew": ""}
    delay, lower, upper = (number(values.pop(), f"{library.path} thresholds") for values in (delay, lower, upper))
    return {
        "Delay": f" Delay is taken from {short(delay)} % of the input swing to {short(delay)} % of the output swing.",
        "Output slew": f" Slew is taken between {short(lower)} % and {short(upper)} % of the swing.",
    }


def timing_tables(figures):
    arcs = figures.arcs
    grid = arcs[0].delay
    slew = len(grid.slews) // 2
    loads = sorted({0, len(grid.loads) // 2, len(grid.loads) - 1})
    for arc in arcs:
        for table_grid in (arc.delay, arc.transition):
            if table_grid.slews != grid.slews or table_grid.loads != grid.loads:
                raise FiguresError(f"{figures.library.path}: the arcs of one cell have different table indices")
    header = ["Related pin", "Edge", "When", "Output"] + [f"{short(grid.loads[load] * 1e3)} fF" for load in loads]
    widths = [10, 8, 12, 10] + [10] * len(loads)
    lines = []
    points = thresholds(figures.library)
    for title, key in (("Delay", "delay"), ("Output slew", "transition")):
        rows = [[arc.pin, arc.edge, when(arc.when), f"{arc.output} {arc.output_edge}"]
                + [fixed(getattr(arc, key).at(slew, load) * 1e3, 1) for load in loads] for arc in arcs]
        lines += heading(title, "~")
        lines += [f"{title} in ps at an input slew of {short(grid.slews[slew] * 1e3)} ps, for three loads."
                  f"{points[title]} {figures.library.source}", ""]
        lines += table(header, rows, widths)
    return lines


def middle(grid):
    return grid.at(len(grid.slews) // 2, len(grid.loads) // 2)


def energy_tables(figures):
    source = figures.library.source
    grids = [grid for _, energy in figures.output_energy for grid in (energy.rise, energy.fall) if grid]
    pin_grids = [grid for energy in figures.input_energy for grid in (energy.rise, energy.fall) if grid]
    sample = grids[0]
    if any(grid.slews != sample.slews or grid.loads != sample.loads for grid in grids) \
            or any(grid.slews != sample.slews for grid in pin_grids):
        raise FiguresError(f"{figures.library.path}: the energy tables of one cell have different indices")
    slew = short(sample.slews[len(sample.slews) // 2] * 1e3)
    load = short(sample.loads[len(sample.loads) // 2] * 1e3)

    lines = heading("Energy", "~")
    lines += [f"Internal energy per output transition in fJ, at an input slew of {slew} ps and a load of {load} fF. "
              f"{source}", ""]
    pairs = {}
    for output, energy in figures.output_energy:
        pairs.setdefault((energy.pin, output), []).append(energy)
    rows = []
    for (pin, output), groups in pairs.items():
        rises = [energy for energy in groups if energy.rise]
        falls = [energy for energy in groups if energy.fall]
        # a sum is given only where one rise and one fall make up the cycle
        for position in range(max(len(rises), len(falls))):
            rise = rises[position] if position < len(rises) else None
            fall = falls[position] if position < len(falls) else None
            row = [pin, output]
            row += [when(rise.when), fixed(middle(rise.rise) * 1e3, 2)] if rise else ["", ""]
            row += [when(fall.when), fixed(middle(fall.fall) * 1e3, 2)] if fall else ["", ""]
            total = ""
            if len(rises) == 1 and len(falls) == 1:
                total = fixed((middle(rise.rise) + middle(fall.fall)) * 1e3, 2)
            rows.append(row + [total])
    lines += table(["Related pin", "Output", "Rise when", "Rise", "Fall when", "Fall", "Rise plus fall"], rows,
                   [10, 8, 14, 10, 14, 10, 12])

    lines += [f"Energy in fJ of an input edge that leaves every output unchanged, at an input slew of {slew} ps. "
              "A rising input returns charge through the gate capacitance to VPWR, so its figure can be negative. "
              f"{source}", ""]
    rows = []
    for energy in figures.input_energy:
        values = [grid.at(len(grid.slews) // 2) if grid else None for grid in (energy.rise, energy.fall)]
        total = fixed(sum(values) * 1e3, 2) if None not in values else ""
        rows.append([energy.pin, when(energy.when)]
                    + ["" if value is None else fixed(value * 1e3, 2) for value in values] + [total])
    return lines + table(["Pin", "When", "Rise", "Fall", "Rise plus fall"], rows, [10, 16, 10, 10, 12])


def leakage_table(figures):
    values = [value for _, value in figures.leakage]
    mean = sum(values) / len(values)
    # pW below 1 nW
    if max(values) < 1:
        unit, scale, places = "pW", 1e3, 1
    else:
        unit, scale, places = "nW", 1, 3
    rows = [[when(state), fixed(value * scale, places)] for state, value in figures.leakage]
    rows.append([f"Mean of the {len(values)} states", fixed(mean * scale, places)])
    lines = heading("Leakage", "~")
    lines += [f"Leakage in {unit} for each state of the inputs and the output. {figures.library.source}", ""]
    return lines + table(["State", f"Leakage ({unit})"], rows, [30, 16])


def bench_rows(cell, path, figures, writer):
    """A cell's figures of one bench, from the file that a page of the runs writes beside itself."""
    path = Path(path)
    if not path.is_file():
        raise FiguresError(f"no {path}, which {cell.name}'s page needs; write it with python -m {writer}")
    lines = path.read_text().splitlines()
    command = re.match(r"# written by `([^`]+)`", lines[0]) if lines else None
    if not command:
        raise FiguresError(f"{path}: the first line names no command")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != BENCH_HEADER:
        raise FiguresError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {BENCH_HEADER}")
    found = []
    for number_, row in enumerate(rows[1:], 3):
        if len(row) != len(BENCH_HEADER):
            raise FiguresError(f"{path}:{number_}: {len(row)} fields where the header names {len(BENCH_HEADER)}")
        name, corner, figure, value, unit, netlist = row
        if name != cell.name:
            continue
        if figure not in figures:
            raise FiguresError(f"{path}:{number_}: unknown figure {figure!r}")
        try:
            number(float(value), f"{path}:{number_}")
        except ValueError:
            raise FiguresError(f"{path}:{number_}: {value!r} is not a number") from None
        found.append((corner, figure, value, unit, netlist))
    if not found:
        raise FiguresError(f"{path} holds no figure of {cell.name}")
    return command.group(1), found


def bench_table(cell, path, figures, writer):
    """(command, netlists, table lines) of a cell's figures of one bench, a column for each corner."""
    command, found = bench_rows(cell, path, figures, writer)
    corners = list(dict.fromkeys(corner for corner, *_ in found))
    netlists = sorted({{"layout": "extracted"}.get(netlist, netlist) for *_, netlist in found})
    values = {(corner, figure): (value, unit) for corner, figure, value, unit, _ in found}
    rows = []
    for figure, label in figures.items():
        units = {values[corner, figure][1] for corner in corners if (corner, figure) in values}
        if not units:
            continue
        if len(units) != 1 or any((corner, figure) not in values for corner in corners):
            raise FiguresError(f"{path}: {figure} of {cell.name} is not given once at every corner in one unit")
        rows.append([label, units.pop()] + [values[corner, figure][0] for corner in corners])
    lines = table(["Figure", "Unit"] + [f"At {corner}" for corner in corners], rows, [40, 8] + [10] * len(corners))
    return command, netlists, lines


def power_section(cell, path):
    command, netlists, rows = bench_table(cell, path, POWER_FIGURES, "wisp_rail.views.power")
    lines = heading("Power-down", "-")
    lines += [f"While ISO is high the outputs are held at 0 by the VPWR domain alone. The table gives the figures "
              f"of the powerdown bench (``benches/powerdown.sp``) on the {' and '.join(netlists)} netlist, among "
              f"them the current drawn with both data inputs at half of VPWR, where a floating input can settle. "
              f"From ``{path}``, written by ``{command}``.", ""]
    return lines + rows


def hold_section(cell, path):
    command, netlists, rows = bench_table(cell, path, HOLD_FIGURES, "wisp_rail.views.hold")
    lines = heading("Hold", "-")
    lines += [f"The hold bench (``benches/hold.sp``) holds the cell for 100 us in every reachable state in which a "
              f"rail holds, from both output levels, with a full-swing aggressor coupled to each held output through "
              f"1 fF. Distances are in % of VPWR, the worst over those states and rails, on the "
              f"{' and '.join(netlists)} netlist. From ``{path}``, written by ``{command}``.", ""]
    return lines + rows


def page(cell, libraries, schematic, power="doc/power.csv", hold="doc/hold.csv"):
    if not libraries:
        raise FiguresError("no Liberty library given")
    corners = [collect(cell, read(path)) for path in libraries]
    names = [figures.library.corner for figures in corners]
    if len(set(names)) != len(names):
        raise FiguresError(f"two libraries of one corner: {', '.join(names)}")

    # the library's "kind: behaviour" reads as two sentences here
    about = ". ".join(part[:1].upper() + part[1:] for part in cell.about.split(": ", 1))
    lines = [".. written by `python -m wisp_rail datasheet` from the Liberty files and the schematic; "
             "edit those, not this", ""]
    lines += heading(cell.name, "=")
    if about:
        lines += [about.rstrip(".") + ".", ""]

    lines += heading("Pins", "-")
    lines += [f"Input capacitance in fF. {sources([figures.library for figures in corners])}", ""]
    lines += pin_table(cell, corners)
    lines += limits(cell, corners)

    lines += heading("Function", "-")
    if cell.sequential:
        lines += ["The output is set and reset by the conditions below and holds its state otherwise.", ""]
    lines += function_table(cell)

    lines += heading("Area and transistors", "-")
    lines += size_table(cell, corners, schematic)
    if cell.isolation:
        lines += power_section(cell, power)
    if cell.sequential:
        lines += hold_section(cell, hold)

    for figures in corners:
        library = figures.library
        lines += heading(f"Corner {library.corner} ({library.voltage:.2f} V, {short(library.temperature)} C)", "-")
        lines += timing_tables(figures)
        lines += energy_tables(figures)
        lines += leakage_table(figures)
    return "\n".join(lines).rstrip("\n") + "\n"

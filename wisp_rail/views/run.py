"""A signoff run's folders as the pages read them: spec/values.csv, each bench's logs, its deck and netlists."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..benches import hold
from ..spice.netlist import NetlistError, definitions
from .figures import HOLD_FIGURES

DEFAULT_RUN = "build/signoff/wisp_rail"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted"}
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
HOLD_DECK = ("input_ramp_ps", "max_step_ns")


class PageError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PageError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PageError(f"{where}: {text!r} is not a number")
    return value


def read_values(path, names):
    """{(row, where): (value, netlist)} of the named rows in a run's spec/values.csv."""
    if not path.is_file():
        raise PageError(f"no {path}: run signoff first")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != HEADER:
        raise PageError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {HEADER}")
    found = {}
    for line, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise PageError(f"{path}:{line}: {len(row)} fields where the header names {len(HEADER)}")
        name, where, value, _, netlist = row
        if name not in names:
            continue
        if netlist not in NETLISTS:
            raise PageError(f"{path}:{line}: netlist {netlist!r}")
        if (name, where) in found:
            raise PageError(f"{path}:{line}: {name} at {where} twice")
        found[name, where] = (number(value, f"{path}:{line}"), netlist)
    return found


def read_figures(path, names=None):
    """The name = number lines of a log, or those of the names given."""
    if not path.is_file():
        raise PageError(f"no {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and (names is None or match[1].lower() in names):
            found[match[1].lower()] = number(match[2], f"{path}: {match[1]}")
    return found


def conditions(path):
    if not path.is_file():
        raise PageError(f"no {path}")
    first = path.read_text(errors="replace").split("\n", 1)[0]
    match = re.fullmatch(r"\* run at (\S+), (\S+) V, (\S+) C", first.strip())
    if not match:
        raise PageError(f"{path}: the first line {first!r} names no corner")
    return match[1], number(match[2], str(path)), number(match[3], str(path))


def simulated(path, cell):
    """schematic or layout: an extracted subcircuit carries its parasitic capacitors and resistors."""
    if not path.is_file():
        raise PageError(f"no {path}")
    try:
        found = definitions(path)
    except NetlistError as error:
        raise PageError(str(error)) from error
    if cell not in found:
        raise PageError(f"{path} has no .subckt {cell}")
    elements = {words[0][:1].lower() for words in found[cell][1]}
    return "layout" if {"c", "r"} & elements else "schematic"


@dataclass
class BenchCorner:
    where: str
    name: str
    vdd: float
    temp: float
    figures: dict
    netlists: dict
    folder: Path


def bench_corners(run, bench, rows, printed, deck, cells):
    """Each corner of one bench in a run. rows maps the bench's rows in values.csv to the figures of post.log
    that must equal them, printed names the figures that post.log must hold and deck those of run.log."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv", set(rows))
    wheres = list(dict.fromkeys(where for _, where in values))
    if not wheres:
        raise PageError(f"{run / 'spec' / 'values.csv'} holds no row of the {bench} bench")
    found = []
    for where in wheres:
        folder = run / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)
        figures = read_figures(folder / "post.log") | read_figures(folder / "run.log", deck)
        name, vdd, temp = conditions(folder / "run.sp")
        netlists = {cell: simulated(folder / "cells.spice", cell) for cell in cells}
        for figure in list(printed) + list(deck):
            if figure not in figures:
                raise PageError(f"{folder}: the bench printed no {figure}")
        for row, figure in rows.items():
            if (row, where) not in values:
                raise PageError(f"{run / 'spec' / 'values.csv'} has no {row} at {where}")
            value, _ = values[row, where]
            if value != figures[figure]:
                raise PageError(f"{run}: {row} at {where} is {value:g} in values.csv but {figures[figure]:g} "
                               f"in {folder / 'post.log'}")
        found.append(BenchCorner(where, name, vdd, temp, figures, netlists, folder))
    return found


def command(run):
    """signoff run leaves its report.json in the folder, and signoff sim does not."""
    return "signoff run" if (Path(run) / "report.json").is_file() else "signoff sim"


def hold_cells():
    return [cell.name for cell in hold.cells()]


def hold_figure(bench, cell, key):
    return bench.figures[f"{cell}_{key}_pct"]


def hold_benches(run):
    """Each corner of the hold bench in a run: the droop rows from values.csv, the rest from its logs."""
    names = hold_cells()
    rows = {f"{name}_hold": f"{name}_droop_pct" for name in names}
    printed = [f"{cell}_{key}_pct" for cell in names for key in HOLD_FIGURES]
    return bench_corners(run, "hold", rows, printed, HOLD_DECK, names)

"""doc/hold.csv: the hold bench's figures of every state-holding cell, from signoff runs."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..benches import hold
from .comparison import ComparisonError, conditions, read_figures, read_values, simulated
from .datasheet import BENCH_HEADER, HOLD_FIGURES

COMMAND = "python -m wisp_rail.views.hold"
DEFAULT_RUN = "build/signoff/wisp_rail"
DECK_FIGURES = ("input_ramp_ps", "max_step_ns")


class HoldError(ValueError):
    pass


@dataclass
class Bench:
    where: str
    name: str
    vdd: float
    temp: float
    figures: dict
    netlists: dict
    folder: Path

    def figure(self, cell, key):
        return self.figures[f"{cell}_{key}_pct"]


def names():
    return [cell.name for cell in hold.cells()]


def benches(run):
    """Each corner of the hold bench in a run: the droop rows from values.csv, the rest from its logs."""
    run = Path(run)
    rows = {f"{name}_hold": name for name in names()}
    try:
        values = read_values(run / "spec" / "values.csv", set(rows))
    except ComparisonError as error:
        raise HoldError(str(error)) from error
    wheres = list(dict.fromkeys(where for _, where in values))
    if not wheres:
        raise HoldError(f"{run / 'spec' / 'values.csv'} holds no row of the hold bench")
    found = []
    for where in wheres:
        folder = run / "spec" / "hold" / re.sub(r"[^\w.+-]", "_", where)
        try:
            figures = read_figures(folder / "post.log") | read_figures(folder / "run.log", DECK_FIGURES)
            name, vdd, temp = conditions(folder / "run.sp")
            netlists = {cell: simulated(folder / "cells.spice", cell) for cell in names()}
        except ComparisonError as error:
            raise HoldError(str(error)) from error
        wanted = [f"{cell}_{key}_pct" for cell in names() for key in HOLD_FIGURES] + list(DECK_FIGURES)
        for figure in wanted:
            if figure not in figures:
                raise HoldError(f"{folder}: the bench printed no {figure}")
        for row, cell in rows.items():
            if (row, where) not in values:
                raise HoldError(f"{run / 'spec' / 'values.csv'} has no {row} at {where}")
            value, _ = values[row, where]
            if value != figures[f"{cell}_droop_pct"]:
                raise HoldError(f"{run}: {row} at {where} is {value:g} in values.csv but "
                                f"{figures[f'{cell}_droop_pct']:g} in {folder / 'post.log'}")
        found.append(Bench(where, name, vdd, temp, figures, netlists, folder))
    return found


def figures_file(runs, every):
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f"# written by `{COMMAND} {sources}` from the runs' hold bench; edit those, not this"]
    rows = [BENCH_HEADER]
    for bench in every:
        for cell in names():
            for key in HOLD_FIGURES:
                rows.append([cell, bench.name, key, f"{bench.figure(cell, key):.3f}", "%", bench.netlists[cell]])
    return "\n".join(lines + [",".join(row) for row in rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", action="append", help=f"a signoff run's folder, once per run (default {DEFAULT_RUN})")
    parser.add_argument("--to", default="doc", help="folder of hold.csv")
    args = parser.parse_args(argv)
    runs = args.run or [DEFAULT_RUN]
    try:
        every = [bench for run in runs for bench in benches(run)]
    except HoldError as error:
        print(f"hold figures failed: {error}", file=sys.stderr)
        return 1
    folder = Path(args.to)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hold.csv").write_text(figures_file(runs, every))
    print(f"wrote {folder / 'hold.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""doc/hold.csv: the hold bench's figures of every state-holding cell, from signoff runs."""

import argparse
import sys
from pathlib import Path

from ..benches import hold
from .comparison import ComparisonError, bench_corners
from .datasheet import BENCH_HEADER, HOLD_FIGURES

COMMAND = "python -m wisp_rail.views.hold"
DEFAULT_RUN = "build/signoff/wisp_rail"
DECK_FIGURES = ("input_ramp_ps", "max_step_ns")


class HoldError(ValueError):
    pass


def names():
    return [cell.name for cell in hold.cells()]


def figure(bench, cell, key):
    return bench.figures[f"{cell}_{key}_pct"]


def benches(run):
    """Each corner of the hold bench in a run: the droop rows from values.csv, the rest from its logs."""
    rows = {f"{name}_hold": f"{name}_droop_pct" for name in names()}
    printed = [f"{cell}_{key}_pct" for cell in names() for key in HOLD_FIGURES]
    try:
        return bench_corners(run, "hold", rows, printed, DECK_FIGURES, names())
    except ComparisonError as error:
        raise HoldError(str(error)) from error


def figures_file(runs, every):
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f"# written by `{COMMAND} {sources}` from the runs' hold bench; edit those, not this"]
    rows = [BENCH_HEADER]
    for bench in every:
        for cell in names():
            for key in HOLD_FIGURES:
                rows.append([cell, bench.name, key, f"{figure(bench, cell, key):.3f}", "%", bench.netlists[cell]])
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

"""doc/hold.csv: the hold bench's figures of every state-holding cell, from signoff runs."""

import argparse
import sys
from pathlib import Path

from .figures import BENCH_HEADER, HOLD_FIGURES
from .run import DEFAULT_RUN, PageError, hold_benches, hold_cells, hold_figure

COMMAND = "python -m wisp_rail.views.hold"


def figures_file(runs, every):
    sources = " ".join(f"--run {run}" for run in runs)
    lines = [f"# written by `{COMMAND} {sources}` from the runs' hold bench; edit those, not this"]
    rows = [BENCH_HEADER]
    for bench in every:
        for cell in hold_cells():
            for key in HOLD_FIGURES:
                rows.append([cell, bench.name, key, f"{hold_figure(bench, cell, key):.3f}", "%", bench.netlists[cell]])
    return "\n".join(lines + [",".join(row) for row in rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", action="append", help=f"a signoff run's folder, once per run (default {DEFAULT_RUN})")
    parser.add_argument("--to", default="doc", help="folder of hold.csv")
    args = parser.parse_args(argv)
    runs = args.run or [DEFAULT_RUN]
    try:
        every = [bench for run in runs for bench in hold_benches(run)]
    except PageError as error:
        print(f"hold figures failed: {error}", file=sys.stderr)
        return 1
    folder = Path(args.to)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "hold.csv").write_text(figures_file(runs, every))
    print(f"wrote {folder / 'hold.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

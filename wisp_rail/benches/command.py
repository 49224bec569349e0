"""The command line that every bench module shares: write its deck, or print the figures of a run."""

import argparse
import os
import sys
from pathlib import Path

from ..spice.measure import MeasureError


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not the corner's supply in V") from None
    if not 0.5 < vdd < 5:
        raise MeasureError(f"SIGNOFF_VDD is {vdd} V")
    return vdd


def main(bench, deck, measure, written, argv=None):
    """deck() gives the deck's text, measure(folder, vdd) the figures, written(name, value) a printed line."""
    parser = argparse.ArgumentParser(prog=f"python -m wisp_rail.benches.{bench}")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the deck")
    write.add_argument("path")
    post = commands.add_parser("post", help="print the figures of a run")
    post.add_argument("--folder", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    if args.command == "write":
        Path(args.path).write_text(deck())
        print(f"wrote {args.path}")
        return 0

    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no folder: give --folder or set SIGNOFF_DIR")
        found = measure(folder, corner_vdd())
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(written(name, value))
    return 0

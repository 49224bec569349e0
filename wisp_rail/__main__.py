"""python -m wisp_rail layout|lef|verilog [--to DIR] [CELL ...]"""

import argparse
import sys
from pathlib import Path

from . import cells, frame, library
from .geometry import write_gds
from .views import lef, verilog


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail")
    parser.add_argument("view", choices=["layout", "lef", "verilog"])
    parser.add_argument("cells", nargs="*", help="default: every drawn cell")
    parser.add_argument("--to", help="output folder")
    args = parser.parse_args(argv)
    names = args.cells or sorted(cells.DRAWN)
    unknown = [name for name in names if name not in cells.DRAWN]
    if unknown:
        parser.error(f"no drawn cell {', '.join(unknown)}; drawn: {', '.join(sorted(cells.DRAWN))}")
    folder = Path(args.to or {"layout": "build/gds", "lef": "lef", "verilog": "verilog"}[args.view])
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        module = cells.DRAWN[name]
        if args.view == "layout":
            path = write_gds([module.draw().cell(name)], folder / f"{name}.gds")
        elif args.view == "lef":
            path = folder / f"{name}.lef"
            path.write_text(lef.abstract(name, module.draw(), library.CELLS[name], frame.width(module.COLUMNS)))
        else:
            path = folder / f"{name}.v"
            path.write_text(verilog.model(library.CELLS[name]))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

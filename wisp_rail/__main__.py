"""python -m wisp_rail layout|lef|liberty|verilog|datasheet [--to DIR] [CELL ...]"""

import argparse
import sys
from pathlib import Path

from . import cells, frame, library
from .geometry import write_gds
from .views import lef, verilog

DEFAULT_FOLDERS = {"layout": "build/gds", "lef": "lef", "verilog": "verilog", "liberty": "lib", "datasheet": "doc/cells"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wisp_rail")
    parser.add_argument("view", choices=list(DEFAULT_FOLDERS))
    parser.add_argument("cells", nargs="*", help="default: every drawn cell")
    parser.add_argument("--to", help="output folder")
    parser.add_argument("--timing", default="lib/wisp_rail__tt_025C_1v80.lib",
                        help="verilog: the Liberty whose delays go into the specify blocks")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="liberty: each cell's extracted netlist")
    parser.add_argument("--runs", default="build/characterise", help="liberty: folder of the ngspice sessions")
    parser.add_argument("--corners", default="tt,ss", help="liberty: corners, comma separated")
    parser.add_argument("--jobs", type=int, help="liberty: sessions at once (default: the cores nproc reports)")
    parser.add_argument("--libraries", default="lib/wisp_rail__tt_025C_1v80.lib,lib/wisp_rail__ss_100C_1v60.lib",
                        help="datasheet: the Liberty files, one per corner, comma separated")
    parser.add_argument("--power", default="doc/power.csv", help="datasheet: an isolation cell's powerdown figures")
    parser.add_argument("--hold", default="doc/hold.csv", help="datasheet: a state-holding cell's hold figures")
    args = parser.parse_args(argv)
    names = args.cells or sorted(cells.DRAWN)
    unknown = [name for name in names if name not in cells.DRAWN]
    if unknown:
        parser.error(f"no drawn cell {', '.join(unknown)}; drawn: {', '.join(sorted(cells.DRAWN))}")
    folder = Path(args.to or DEFAULT_FOLDERS[args.view])
    folder.mkdir(parents=True, exist_ok=True)

    if args.view == "liberty":
        from . import characterise

        corners = args.corners.split(",")
        wrong = [corner for corner in corners if corner not in characterise.CORNERS]
        if wrong:
            parser.error(f"no corner {', '.join(wrong)}; corners: {', '.join(characterise.CORNERS)}")
        if set(names) != set(cells.DRAWN):
            parser.error("a library holds every drawn cell; name none")
        command = "python -m wisp_rail liberty"
        try:
            figures = characterise.characterise(names, corners, args.netlist, args.runs, args.jobs)
            texts = characterise.libraries(figures, command)
        except (characterise.CharacteriseError, characterise.MeasureError, characterise.NgspiceError,
                ValueError) as error:
            print(f"characterisation failed: {error}", file=sys.stderr)
            return 1
        for corner, text in texts.items():
            path = folder / f"{characterise.CORNERS[corner].library}.lib"
            path.write_text(text)
            print(f"wrote {path}")
        return 0

    if args.view == "verilog":
        try:
            timing = verilog.Timing.read(args.timing)
        except verilog.TimingError as error:
            print(f"verilog failed: {error}", file=sys.stderr)
            return 1
    for name in names:
        module = cells.DRAWN[name]
        if args.view == "layout":
            path = write_gds([module.draw().cell(name)], folder / f"{name}.gds")
        elif args.view == "lef":
            path = folder / f"{name}.lef"
            path.write_text(lef.abstract(name, module.draw(), library.CELLS[name], frame.width(module.COLUMNS)))
        elif args.view == "datasheet":
            from .views import datasheet

            path = folder / f"{name}.rst"
            try:
                text = datasheet.page(library.CELLS[name], args.libraries.split(","), f"cells/{name}.spice",
                                      args.power, args.hold)
            except datasheet.FiguresError as error:
                print(f"datasheet of {name} failed: {error}", file=sys.stderr)
                return 1
            path.write_text(text)
        else:
            path = folder / f"{name}.v"
            path.write_text(verilog.model(library.CELLS[name], timing, args.timing))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

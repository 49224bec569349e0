import shutil
from pathlib import Path

import pytest

from wisp_rail import library
from wisp_rail.views import datasheet, hold

ROOT = Path(__file__).resolve().parent.parent
# a hand-written run of the hold bench at tt on the schematics, under other names because git ignores *.log
CASE = ROOT / "tests" / "cases" / "hold_view"
C2 = library.CELLS["c2_x1"]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    bench = folder / "spec" / "hold" / "tt"
    bench.mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + (CASE / "values.csv").read_text())
    for name, target in (("post.txt", "post.log"), ("run.txt", "run.log"), ("run.sp", "run.sp"),
                         ("cells.spice", "cells.spice")):
        shutil.copy(CASE / name, bench / target)
    return folder


def test_figures_file(run, tmp_path):
    assert hold.main(["--run", str(run), "--to", str(tmp_path / "doc")]) == 0
    lines = (tmp_path / "doc" / "hold.csv").read_text().splitlines()
    assert lines[0].startswith(f"# written by `python -m wisp_rail.views.hold --run {run}`")
    assert lines[1] == "cell,corner,figure,value,unit,netlist"
    assert "dl_and2_x1,tt,droop,0.012,%,schematic" in lines
    assert "dl_and2_x1,tt,worst,5.991,%,schematic" in lines
    assert "dl_and2_x1,tt,node,0.020,%,schematic" in lines
    assert len(lines) == 2 + 3 * 3


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("spoil", [
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"),
    lambda run: rewrite(run / "spec" / "values.csv", "dl_and2_x1_hold,tt,0.012", "dl_and2_x1_hold,tt,0.5"),
    lambda run: rewrite(run / "spec" / "values.csv", "dl_xor2_x1_hold,tt,0.0,%,schematic\n", ""),
    lambda run: rewrite(run / "spec" / "hold" / "tt" / "post.log", "dl_xor2_x1_node_pct = 0.001\n", ""),
    lambda run: rewrite(run / "spec" / "hold" / "tt" / "post.log", "= 5.991", "= 5.9x1"),
    lambda run: rewrite(run / "spec" / "hold" / "tt" / "run.log", "max_step_ns = 10\n", ""),
    lambda run: (run / "spec" / "hold" / "tt" / "run.sp").write_text("* a deck\n"),
    lambda run: (run / "spec" / "hold" / "tt" / "cells.spice").unlink(),
], ids=["no values", "no row", "values disagree", "one row short", "figure missing", "garbled figure",
        "no step", "no corner", "no netlist"])
def test_broken_run_fails(run, tmp_path, capsys, spoil):
    spoil(run)
    assert hold.main(["--run", str(run), "--to", str(tmp_path / "doc")]) == 1
    assert "hold figures failed" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "hold.csv").exists()


GOOD = ("# written by `python -m wisp_rail.views.hold --run build/signoff/wisp_rail` from the runs' hold bench\n"
        "cell,corner,figure,value,unit,netlist\n"
        "c2_x1,tt,droop,0.000,%,layout\n"
        "c2_x1,tt,worst,5.864,%,layout\n"
        "c2_x1,tt,node,0.000,%,layout\n"
        "c2_x1,ss,droop,0.001,%,layout\n"
        "c2_x1,ss,worst,7.346,%,layout\n"
        "c2_x1,ss,node,0.002,%,layout\n")


def test_hold_section(tmp_path):
    path = tmp_path / "hold.csv"
    path.write_text(GOOD)
    text = "\n".join(datasheet.hold_section(C2, path))
    assert "written by ``python -m wisp_rail.views.hold --run build/signoff/wisp_rail``" in text
    assert ("   * - Held output, largest distance from its rail during the hold\n     - %\n     - 5.864\n     - 7.346"
            in text)
    assert "   * - Internal node, distance from its rail at the end\n     - %\n     - 0.000\n     - 0.002" in text


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("node", "wire"),
    lambda text: text.replace("c2_x1,ss,node,0.002,%,layout\n", ""),
    lambda text: text.replace("c2_x1", "c3_x1"),
    lambda text: text.replace("7.346", "x"),
], ids=["figure", "one corner short", "no row of the cell", "value"])
def test_hold_section_refuses_a_broken_file(tmp_path, spoil):
    path = tmp_path / "hold.csv"
    path.write_text(spoil(GOOD))
    with pytest.raises(datasheet.FiguresError):
        datasheet.hold_section(C2, path)


def test_every_state_holding_page_has_its_hold_figures():
    for name, cell in library.CELLS.items():
        text = (ROOT / "doc" / "cells" / f"{name}.rst").read_text()
        assert ("\nHold\n----\n" in text) == cell.sequential

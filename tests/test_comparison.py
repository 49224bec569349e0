import shutil
from pathlib import Path

import pytest

from wisp_rail.views import comparison

ROOT = Path(__file__).resolve().parent.parent
# the files of a schematic run at tt, under other names because git ignores *.log
CASE = ROOT / "tests" / "cases" / "comparison"
HOLD = ROOT / "tests" / "cases" / "hold_view"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    bench = folder / "spec" / "dualrail" / "tt"
    bench.mkdir(parents=True)
    shutil.copy(CASE / "values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASE / "post.txt", bench / "post.log")
    shutil.copy(CASE / "run.txt", bench / "run.log")
    shutil.copy(CASE / "run.sp", bench / "run.sp")
    shutil.copy(CASE / "cells.spice", bench / "cells.spice")
    hold = folder / "spec" / "hold" / "tt"
    hold.mkdir(parents=True)
    for name, target in (("post.txt", "post.log"), ("run.txt", "run.log"), ("run.sp", "run.sp"),
                         ("cells.spice", "cells.spice")):
        shutil.copy(HOLD / name, hold / target)
    with open(folder / "spec" / "values.csv", "a") as stream:
        stream.write((HOLD / "values.csv").read_text())
    return folder


def test_c2_count_by_hand(at_root):
    # XMN1 to XMN6 and XMP1 to XMP6 in cells/c2_x1.spice
    count = comparison.counts()["c2_x1"]
    assert (count.nfet, count.pfet, count.total) == (6, 6, 12)


def test_kit_pair_count_by_hand(at_root):
    # and2_1 and or2_1 each hold three nfet_01v8 and three pfet_01v8_hvt in the kit's netlist
    count = comparison.counts()["kit_and2_or2"]
    assert (count.nfet, count.pfet, count.total) == (6, 6, 12)


def test_page_names_its_run(at_root, run):
    text = comparison.page([run])
    assert text.startswith(".. written by `python -m wisp_rail.views.comparison --run ")
    assert f"From the ``signoff sim`` in ``{run}``: " in text
    assert "The figures below come from ``signoff sim``, which is not a sign-off." in text
    (run / "report.json").write_text("{}")
    assert f"From the ``signoff run`` in ``{run}``: " in comparison.page([run])
    assert ("the figures of c2_x1, dl_and2_x1, dl_xor2_x1, and2_1 plus or2_1 below were simulated on schematics"
            in text)
    assert "Figures at tt (1.80 V, 25 C)" in text
    table = text.split("Figures at tt", 1)[1]
    assert "   * - dl_and2_x1\n     - schematic\n     - 156.4\n     - 276.7\n     - 433.1\n     - 16\n     - 0\n" in table
    assert "   * - and2_1 plus or2_1\n     - schematic\n     - 128.2\n     - 194.4\n     - 322.6\n     - 16\n     - 8\n" in table


def extracted(run, cell):
    path = run / "spec" / "dualrail" / "tt" / "cells.spice"
    lines = path.read_text().splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    lines.insert(at + 1, "Cw0 A VGND 1e-16")
    path.write_text("\n".join(lines) + "\n")


def test_page_with_some_cells_extracted(at_root, run):
    for cell in ("c2_x1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__or2_1"):
        extracted(run, cell)
    text = comparison.page([run])
    assert "   * - c2_x1\n     - extracted\n     - 136.1" in text
    assert "   * - and2_1 plus or2_1\n     - extracted\n" in text
    assert "the figures of dl_and2_x1, dl_xor2_x1 below were simulated on schematics" in text


def test_every_cell_extracted(at_root, run):
    for cell in ("c2_x1", "dl_and2_x1", "dl_xor2_x1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__or2_1"):
        extracted(run, cell)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",schematic", ",layout"))
    text = comparison.page([run])
    assert "simulated on schematics" not in text


def test_netlist_that_disagrees_with_values_fails(at_root, run):
    for cell in ("c2_x1", "dl_and2_x1", "dl_xor2_x1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__or2_1"):
        extracted(run, cell)
    with pytest.raises(comparison.ComparisonError, match="on the schematic netlist in values.csv"):
        comparison.page([run])


def test_layout_in_values_with_a_schematic_cell_fails(at_root, run):
    rewrite(run / "spec" / "values.csv", "c2_x1_early,tt,0.0,sequences,schematic", "c2_x1_early,tt,0.0,sequences,layout")
    with pytest.raises(comparison.ComparisonError, match="on the layout netlist in values.csv"):
        comparison.page([run])


def test_kit_pair_half_extracted_fails(at_root, run):
    extracted(run, "sky130_fd_sc_hd__and2_1")
    with pytest.raises(comparison.ComparisonError, match="one cell of the kit pair"):
        comparison.page([run])


def test_document_counts_beside_ours(at_root, run):
    text = comparison.page([run])
    counts = text.split("Transistors\n", 1)[1].split("Bench\n", 1)[0]
    assert "   * - dl_and2_x1\n     - Direct logic\n     - 2 pairs\n     - 14\n     - 12\n     - 26\n     - 22\n     - 24" in counts
    assert "34 transistors for Direct logic against 64 for DIMS" in counts


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("spoil", [
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "spec" / "values.csv").write_text(""),
    lambda run: rewrite(run / "spec" / "values.csv", "row,where,value", "row,corner,value"),
    lambda run: rewrite(run / "spec" / "values.csv", "dl_and2_x1_late,tt,0.0", "dl_and2_x1_late,tt,none"),
    lambda run: rewrite(run / "spec" / "values.csv", "dl_and2_x1_late,tt,0.0,sequences,schematic", "dl_and2_x1_late,tt,0.0"),
    lambda run: rewrite(run / "spec" / "values.csv", "dl_xor2_x1_rails11,tt,0.0,samples,schematic\n", ""),
    lambda run: rewrite(run / "spec" / "values.csv", "c2_x1_early,tt,0.0", "c2_x1_early,tt,1.0"),
    lambda run: rewrite(run / "spec" / "dualrail" / "tt" / "post.log", "dl_and2_x1_set_ps = 156.4\n", ""),
    lambda run: rewrite(run / "spec" / "dualrail" / "tt" / "post.log", "= 156.4", "= 15x6.4"),
    lambda run: (run / "spec" / "dualrail" / "tt" / "post.log").unlink(),
    lambda run: (run / "spec" / "dualrail" / "tt" / "run.sp").write_text("* a deck\n"),
    lambda run: (run / "spec" / "dualrail" / "tt" / "cells.spice").unlink(),
    lambda run: rewrite(run / "spec" / "dualrail" / "tt" / "cells.spice", ".subckt dl_xor2_x1 ", ".subckt xor2 "),
])
def test_broken_run_fails(at_root, run, tmp_path, capsys, spoil):
    spoil(run)
    target = tmp_path / "comparison.rst"
    assert comparison.main(["--run", str(run), "--to", str(target)]) == 1
    assert not target.exists()
    assert "comparison failed" in capsys.readouterr().err


def test_rows_of_other_benches_are_left_alone(at_root, run):
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("iso_spc_x1_down_out,tt,nan,%,layout\n")
    assert "Figures at tt" in comparison.page([run])


def test_no_run_of_the_bench_fails(at_root, run):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(comparison.ComparisonError, match="no row of the dualrail bench"):
        comparison.page([run])


def test_hold_section(at_root, run):
    text = comparison.page([run])
    hold = text.split("\nHold\n----\n", 1)[1]
    assert "   * - dl_and2_x1\n     - tt (1.80 V, 25 C)\n     - schematic\n     - 14\n     - 0.012\n     - 5.99\n     - 0.020\n" in hold
    assert "``spec/hold/tt``" in hold and "at most 10 ns" in hold


def test_run_without_the_hold_bench_fails(at_root, run):
    shutil.rmtree(run / "spec" / "hold")
    with pytest.raises(comparison.ComparisonError, match="post.log"):
        comparison.page([run])

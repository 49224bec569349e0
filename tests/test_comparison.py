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
    shutil.copy(CASE / "report.json", run / "report.json")
    assert f"From the ``signoff run`` in ``{run}``: " in comparison.page([run])
    assert ("the figures of c2_x1, dl_and2_x1, dl_xor2_x1, and2_1 plus or2_1, 4 maj3_1 plus or3_1 below were "
            "simulated on schematics" in text)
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


KIT_CELLS = ("sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__or3_1")


def test_page_with_some_cells_extracted(at_root, run):
    for cell in ("c2_x1",) + KIT_CELLS:
        extracted(run, cell)
    text = comparison.page([run])
    assert "   * - c2_x1\n     - extracted\n     - 136.1" in text
    assert "   * - and2_1 plus or2_1\n     - extracted\n" in text
    assert "   * - 4 maj3_1 plus or3_1\n     - extracted\n" in text
    assert "the figures of dl_and2_x1, dl_xor2_x1 below were simulated on schematics" in text


def test_every_cell_extracted(at_root, run):
    for cell in ("c2_x1", "dl_and2_x1", "dl_xor2_x1") + KIT_CELLS:
        extracted(run, cell)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(",schematic", ",layout"))
    text = comparison.page([run])
    assert "simulated on schematics" not in text


def test_netlist_that_disagrees_with_values_fails(at_root, run):
    for cell in ("c2_x1", "dl_and2_x1", "dl_xor2_x1") + KIT_CELLS:
        extracted(run, cell)
    with pytest.raises(comparison.PageError, match="on the schematic netlist in values.csv"):
        comparison.page([run])


def test_layout_in_values_with_a_schematic_cell_fails(at_root, run):
    rewrite(run / "spec" / "values.csv", "c2_x1_early,tt,0.0,sequences,schematic", "c2_x1_early,tt,0.0,sequences,layout")
    with pytest.raises(comparison.PageError, match="on the layout netlist in values.csv"):
        comparison.page([run])


@pytest.mark.parametrize("cell, circuit", [("sky130_fd_sc_hd__and2_1", "and2_1 plus or2_1"),
                                           ("sky130_fd_sc_hd__or3_1", "4 maj3_1 plus or3_1")])
def test_kit_reference_half_extracted_fails(at_root, run, cell, circuit):
    extracted(run, cell)
    with pytest.raises(comparison.PageError, match=f"some kit cells of {circuit} are extracted"):
        comparison.page([run])


def test_kit_dims_count_by_hand(at_root):
    # maj3_1 holds seven nfet_01v8 and seven pfet_01v8_hvt in the kit's netlist, or3_1 four of each
    count = comparison.counts()["kit_dims_and2"]
    assert (count.nfet, count.pfet, count.total) == (4 * 7 + 4, 4 * 7 + 4, 64)


def against(text):
    return text.split("Direct logic against the kit\n", 1)[1].split("\nHold\n", 1)[0]


def test_against_the_kit(at_root, run):
    section = against(comparison.page([run]))
    # areas: 11.04 by 2.72 um in lef/dl_and2_x1.lef; the kit's 2.3 by 2.72 um for and2_1, or2_1 and or3_1 and
    # 3.68 by 2.72 um for maj3_1
    assert ("   * - dl_and2_x1\n     - tt (1.80 V, 25 C)\n     - schematic\n     - 156.4\n     - 276.7\n     - 433.1\n"
            "     - 59.2\n     - 97.8\n     - 30.03\n     - 26\n") in section
    assert ("   * - and2_1 plus or2_1\n     - tt (1.80 V, 25 C)\n     - schematic\n     - 128.2\n     - 194.4\n"
            "     - 322.6\n     - 40.6\n     - 65.7\n     - 12.51\n     - 12\n") in section
    assert ("   * - 4 maj3_1 plus or3_1\n     - tt (1.80 V, 25 C)\n     - schematic\n     - 240.0\n     - 531.9\n"
            "     - 771.9\n     - 64.0\n     - 108.0\n     - 46.29\n     - 64\n") in section
    assert "the library's LEF (``lef/NAME.lef``), as ``signoff sim`` leaves no report.json" in section


def test_area_of_a_signoff_run_from_its_report(at_root, run):
    shutil.copy(CASE / "report.json", run / "report.json")
    rewrite(run / "report.json", '"dl_and2_x1.area_um2": 30.0288', '"dl_and2_x1.area_um2": 31.5')
    section = against(comparison.page([run]))
    assert "     - 97.8\n     - 31.50\n     - 26\n" in section
    assert f"``{run / 'report.json'}``" in section


@pytest.mark.parametrize("spoil", [
    lambda path: path.write_text("{}"),
    lambda path: path.write_text("{\"figures\": "),
    lambda path: rewrite(path, '"dl_and2_x1.area_um2": 30.0288', '"dl_and2_x1.area_um2": "wide"'),
    lambda path: rewrite(path, '"dl_and2_x1.area_um2"', '"dl_and2_x2.area_um2"'),
])
def test_signoff_run_without_the_area_fails(at_root, run, spoil):
    shutil.copy(CASE / "report.json", run / "report.json")
    spoil(run / "report.json")
    with pytest.raises(comparison.PageError, match="report.json"):
        comparison.page([run])


def test_lef_area():
    assert comparison.lef_area(CASE / "sizes.lef", "cell_sized") == pytest.approx(2.3 * 2.72)


@pytest.mark.parametrize("cell, message", [
    ("cell_unsized", "no SIZE line"),
    ("cell_garbled", "not a number"),
    ("cell_flat", "is 0 by 2.72 um"),
    ("cell_missing", "no MACRO cell_missing"),
    ("cell", "no MACRO cell$"),
])
def test_lef_area_fails(cell, message):
    with pytest.raises(comparison.PageError, match=message):
        comparison.lef_area(CASE / "sizes.lef", cell)


def test_lef_area_without_the_file_fails(tmp_path):
    with pytest.raises(comparison.PageError, match="no "):
        comparison.lef_area(tmp_path / "missing.lef", "cell_sized")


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
    lambda run: rewrite(run / "spec" / "dualrail" / "tt" / "post.log", "kit_dims_and2_energy_drivers_fj = 108.0\n", ""),
    lambda run: rewrite(run / "spec" / "dualrail" / "tt" / "post.log", "kit_dims_and2_set_ps = 240.0\n", ""),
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
    with pytest.raises(comparison.PageError, match="no row of the dualrail bench"):
        comparison.page([run])


def test_hold_section(at_root, run):
    text = comparison.page([run])
    hold = text.split("\nHold\n----\n", 1)[1]
    assert "   * - dl_and2_x1\n     - tt (1.80 V, 25 C)\n     - schematic\n     - 14\n     - 0.012\n     - 5.99\n     - 0.020\n" in hold
    assert "``spec/hold/tt``" in hold and "at most 10 ns" in hold


def test_run_without_the_hold_bench_fails(at_root, run):
    shutil.rmtree(run / "spec" / "hold")
    with pytest.raises(comparison.PageError, match="post.log"):
        comparison.page([run])

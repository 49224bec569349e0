from pathlib import Path

import pytest

from wisp_rail import library
from wisp_rail.views import datasheet, figures, power
from wisp_rail.views.figures import Arc, Grid

ROOT = Path(__file__).resolve().parent.parent
ISO = library.CELLS["iso_spc_x1"]


def grid(values, slews=(0.1, 0.2), loads=(0.004, 0.008)):
    return Grid(list(slews), list(loads), values)


def test_bilinear_by_hand():
    table = grid([[1.0, 3.0], [5.0, 7.0]])
    assert power.bilinear(table, 0.1, 0.004, "t") == pytest.approx(1.0)
    assert power.bilinear(table, 0.2, 0.008, "t") == pytest.approx(7.0)
    # a quarter along the loads, half along the slews: 1.5 and 5.5, then their mean
    assert power.bilinear(table, 0.15, 0.005, "t") == pytest.approx(3.5)


@pytest.mark.parametrize("slew, load", [(0.0999, 0.006), (0.2001, 0.006), (0.15, 0.00399), (0.15, 0.00801)])
def test_bilinear_refuses_to_extrapolate(slew, load):
    with pytest.raises(power.PageError):
        power.bilinear(grid([[1.0, 3.0], [5.0, 7.0]]), slew, load, "t")


def arc(pin, edge, value):
    table = grid([[value, value], [value, value]], slews=(0.01, 1.2), loads=(0.0005, 0.05))
    return Arc(pin, "rise", "", "Y0", edge, table, table)


class Figures:
    def __init__(self, arcs):
        self.arcs = arcs


@pytest.mark.parametrize("first, second", [(0.10, 0.13), (0.13, 0.10)])
def test_worst_delay_is_the_greatest_either_order(first, second):
    arcs = [arc("A0", "rise", first), arc("A1", "rise", second), arc("A0", "fall", 0.05), arc("A1", "fall", 0.06),
            arc("ISO", "rise", 0.2), arc("ISO", "fall", 0.03)]
    found = power.worst_delays(Figures(arcs), ["A0", "A1"], "ISO", "t")
    assert found["data", "rise"] == pytest.approx(0.13)
    assert found["data", "fall"] == pytest.approx(0.06)
    assert found["enable", "rise"] == pytest.approx(0.2)


def test_worst_delay_needs_every_edge():
    arcs = [arc("A0", "rise", 0.1), arc("A0", "fall", 0.1), arc("ISO", "fall", 0.03)]
    with pytest.raises(power.PageError, match="enable arc with the output rising"):
        power.worst_delays(Figures(arcs), ["A0"], "ISO", "t")


def test_worst_delay_refuses_a_stray_pin():
    with pytest.raises(power.PageError):
        power.worst_delays(Figures([arc("B", "rise", 0.1)]), ["A0"], "ISO", "t")


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO other\n  SIZE 9.00 BY 2.72 ;\nEND other\nMACRO iso\n  SIZE 5.06 BY 2.72 ;\nEND iso\n")
    assert power.lef_area(path, "iso") == pytest.approx(13.7632)
    with pytest.raises(power.PageError):
        power.lef_area(path, "missing")
    with pytest.raises(power.PageError):
        power.lef_area(tmp_path / "none.lef", "iso")


def test_kit_cell_is_read_from_its_library():
    figures, cell = power.kit_figures("tt")
    assert figures.area == pytest.approx(7.5072)
    assert figures.capacitance["A"] == pytest.approx(0.001641)
    delays = power.worst_delays(figures, ["A"], "SLEEP", "kit")
    assert set(delays) == {("data", "rise"), ("data", "fall"), ("enable", "rise"), ("enable", "fall")}


def test_group_text_needs_its_closing_brace():
    assert power.group_text('x cell ("a") { b { } } y', 'cell ("a")', "t") == 'cell ("a") { b { } }'
    with pytest.raises(power.PageError):
        power.group_text('cell ("a") { b { }', 'cell ("a")', "t")
    with pytest.raises(power.PageError):
        power.group_text('cell ("b") { }', 'cell ("a")', "t")


# the datasheet's power-down section

GOOD = ("# written by `python -m wisp_rail.views.power --run build/signoff/wisp_rail` from the runs\n"
        "cell,corner,figure,value,unit,netlist\n"
        "iso_spc_x1,tt,down_out,0.00,%,layout\n"
        "iso_spc_x1,tt,static,0.031,nA,layout\n"
        "iso_spc_x1,ss,down_out,0.00,%,layout\n"
        "iso_spc_x1,ss,static,0.369,nA,layout\n")


def test_power_section(tmp_path):
    path = tmp_path / "power.csv"
    path.write_text(GOOD)
    text = "\n".join(datasheet.power_section(ISO, path))
    assert "written by ``python -m wisp_rail.views.power --run build/signoff/wisp_rail``" in text
    assert "   * - Static current from VPWR, input domain at 0 V\n     - nA\n     - 0.031\n     - 0.369" in text


@pytest.mark.parametrize("spoil", [
    lambda text: "",
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace("cell,corner", "cell,place"),
    lambda text: text.replace("0.369", "many"),
    lambda text: text.replace("0.369,nA", "0.369"),
    lambda text: text.replace("static", "sideways"),
    lambda text: text.replace("iso_spc_x1", "other_x1"),
    lambda text: text.replace("iso_spc_x1,ss,static,0.369,nA,layout\n", ""),
], ids=["empty", "no command line", "header", "value", "short row", "figure", "no row of the cell", "one corner short"])
def test_power_section_refuses_a_broken_file(tmp_path, spoil):
    path = tmp_path / "power.csv"
    path.write_text(spoil(GOOD))
    with pytest.raises(datasheet.FiguresError):
        datasheet.power_section(ISO, path)


def test_power_section_needs_its_file(tmp_path):
    with pytest.raises(datasheet.FiguresError):
        datasheet.power_section(ISO, tmp_path / "none.csv")


# the page from a run: the extracted tt corner of the powerdown bench, under other names because git ignores *.log

CASE = ROOT / "tests" / "cases" / "power"


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "run"
    bench = folder / "spec" / "powerdown" / "tt"
    bench.mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASE / "values.csv").read_text())
    for source, target in (("post.txt", "post.log"), ("run.txt", "run.log"), ("run.sp", "run.sp"),
                           ("cells.spice", "cells.spice")):
        (bench / target).write_text((CASE / source).read_text())
    return folder


def test_page_from_a_run(run):
    text, every = power.page([run])
    assert text.startswith(f".. written by `python -m wisp_rail.views.power --run {run}` ")
    assert f"The bench figures come from the ``signoff sim`` in ``{run}``, on the extracted netlist" in text
    table = text.split("Figures at tt (1.80 V, 25 C)", 1)[1]
    assert "   * - Largest output while VPWR ramps up from 0 V\n     - % of VPWR\n     - 5.83\n     - 12.34\n" in table
    assert "   * - Static current from VPWR, input domain at 0 V\n     - nA\n     - 0.030\n     - 0.018\n" in table
    assert "   * - Area (um2)\n     - 16.27\n     - 15.01\n" in text
    written = power.figures_file([run], every)
    assert "iso_spc_x1,tt,mid_static,0.034,nA,layout\n" in written
    assert list(power.BENCH_ROWS) == list(figures.POWER_FIGURES)


def test_page_refuses_a_row_that_differs_from_the_log(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("5.83", "5.84"))
    with pytest.raises(power.PageError, match="iso_spc_x1_up_out at tt is 5.84"):
        power.page([run])


@pytest.mark.parametrize("spoil", ["post.log", "run.log", "run.sp", "cells.spice"])
def test_page_refuses_a_run_without_its_files(run, spoil):
    (run / "spec" / "powerdown" / "tt" / spoil).unlink()
    with pytest.raises(power.PageError):
        power.page([run])


def test_page_refuses_a_figure_the_bench_did_not_print(run):
    path = run / "spec" / "powerdown" / "tt" / "post.log"
    path.write_text(path.read_text().replace("kit_iso_up_out_pct = 12.34\n", ""))
    with pytest.raises(power.PageError, match="no kit_iso_up_out_pct"):
        power.page([run])


def test_page_refuses_a_run_without_rows(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(power.PageError, match="no row of the powerdown bench"):
        power.page([run])

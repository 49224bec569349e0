from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from wisp_rail import library
from wisp_rail.spice.netlist import Count, NetlistError, transistors
from wisp_rail.views import datasheet

ROOT = Path(__file__).resolve().parent.parent
TT = "lib/wisp_rail__tt_025C_1v80.lib"
SS = "lib/wisp_rail__ss_100C_1v60.lib"
C2 = library.CELLS["c2_x1"]


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def build(libraries=(TT, SS)):
    return datasheet.page(C2, list(libraries), "cells/c2_x1.spice")


def rows(page, corner, title):
    section = page.split(f"\nCorner {corner} ", 1)[1].split(f"\n{title}\n", 1)[1]
    found = []
    for line in section.split(".. list-table::", 1)[1].splitlines():
        if line.startswith("   * -"):
            found.append([line[6:].strip()])
        elif line.startswith("     -"):
            found[-1].append(line[6:].strip())
        elif found and not line.strip():
            break
    return found


def liberty_cell():
    return parse_liberty((ROOT / TT).read_text()).get_groups("cell")[0]


def test_c2_count_by_hand():
    # XMN1 to XMN6 and XMP1 to XMP6
    count = transistors(ROOT / "cells" / "c2_x1.spice", "c2_x1")
    assert count == Count(6, 6)
    assert count.total == 12


def test_schematic_missing_or_without_cell(tmp_path):
    with pytest.raises(NetlistError, match="no schematic"):
        transistors(tmp_path / "nokit.spice", "c2_x1")
    other = tmp_path / "other.spice"
    other.write_text(".subckt inv_x1 A Y VGND VNB VPB VPWR\n"
                     "XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                     ".ends inv_x1\n")
    with pytest.raises(NetlistError, match="no .subckt c2_x1"):
        transistors(other, "c2_x1")


@pytest.mark.parametrize("garble", ["missing", "truncated", "blank area", "no leakage"])
def test_garbled_liberty_refused(tmp_path, at_root, garble):
    text = (ROOT / TT).read_text()
    if garble == "truncated":
        text = text[: len(text) // 2]
    elif garble == "blank area":
        text = text.replace("area : 10.0096;", "area : ;")
    elif garble == "no leakage":
        text = text.replace("leakage_power ()", "user_power ()")
    broken = tmp_path / "wisp_rail__tt_025C_1v80.lib"
    if garble != "missing":
        broken.write_text(text)
    with pytest.raises(datasheet.FiguresError):
        build([broken, SS])


def test_page_reads_back_liberty(at_root):
    page = build()
    cell = liberty_cell()

    output = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Y"][0]
    timing = [group for group in output.get_groups("timing") if group["related_pin"] == "A" and group["when"] == "B"][0]
    expected = timing.get_groups("cell_rise")[0].get_array("values")[2][2] * 1e3
    row = [row for row in rows(page, "tt", "Delay") if row[:4] == ["A", "rise", "``B``", "Y rise"]][0]
    assert float(row[5]) == pytest.approx(expected, abs=0.05)

    leakage = [group["value"] for group in cell.get_groups("leakage_power") if group["when"] == "A&B&Y"][0]
    row = [row for row in rows(page, "tt", "Leakage") if row[0] == "``A & B & Y``"][0]
    assert float(row[1]) == pytest.approx(leakage * 1e3, abs=0.05)


def test_page_is_repeatable(at_root):
    assert build() == build()


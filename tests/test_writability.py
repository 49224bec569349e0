import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wisp_rail import kit, library
from wisp_rail.spice.netlist import Netlist, NetlistError
from wisp_rail.spice.ngspice import SPICEINIT
from wisp_rail.studies.writability import (
    CORNERS, Case, Corner, Result, Study, StudyError, cases, held, main, read_log, read_sweep, renamed, switching_point,
    table_rows, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "writability"
C2 = library.CELLS["c2_x1"]
SET = Case("Y", "set", (("A", 1), ("B", 1)))
RESET = Case("Y", "reset", (("A", 0), ("B", 0)))


def result(case, node, switching=0.8, corner="fs", temp=100):
    return Result("c2_x1", case, corner, temp, node, switching)


# cases

def test_cases_of_each_cell():
    labels = [(case.rail, case.label) for case in cases(C2)]
    assert labels == [("Y", "set A B"), ("Y", "reset, inputs low")]
    found = cases(library.CELLS["dl_and2_x1"])
    assert sorted(case.label for case in found if case.rail == "Y0" and case.kind == "set") == [
        "set A0 B0", "set A0 B1", "set A1 B0"]
    assert [case.label for case in found if case.rail == "Y1"] == ["set A1 B1", "reset, inputs low"]
    found = cases(library.CELLS["dl_xor2_x1"])
    assert sorted(case.label for case in found if case.rail == "Y1" and case.kind == "set") == ["set A0 B1", "set A1 B0"]


def test_rail_held_at_its_old_value_and_the_other_low():
    cell = library.CELLS["dl_and2_x1"]
    setting, resetting = (next(case for case in cases(cell) if case.rail == "Y1" and case.kind == kind)
                          for kind in ("set", "reset"))
    assert held(cell, setting, 1.6) == {"Y0": 0.0, "Y1": 0.0}
    assert held(cell, resetting, 1.6) == {"Y0": 0.0, "Y1": 1.6}


# decision

def test_set_node_just_below_switching_point_passes():
    assert result(SET, 0.8 - 1e-6).passed
    assert result(SET, 0.8 - 1e-6).margin == pytest.approx(1e-6)


def test_set_node_just_above_switching_point_misses():
    assert not result(SET, 0.8 + 1e-6).passed
    assert not result(SET, 0.8).passed


def test_reset_node_just_above_switching_point_passes():
    assert result(RESET, 0.8 + 1e-6).passed
    assert result(RESET, 0.8 + 1e-6).margin == pytest.approx(1e-6)


def test_reset_node_just_below_switching_point_misses():
    assert not result(RESET, 0.8 - 1e-6).passed
    assert not result(RESET, 0.8).passed


def test_worst_in_both_orders():
    cold, hot = result(SET, 0.30, temp=-40), result(SET, 0.35, temp=100)
    assert worst([cold, hot]) is hot
    assert worst([hot, cold]) is hot
    low, high = result(RESET, 1.2, switching=0.7), result(RESET, 1.2, switching=0.9)
    assert worst([low, high]) is high
    assert worst([high, low]) is high
    with pytest.raises(StudyError):
        worst([])


def test_table_keeps_the_worse_temperature_per_corner_in_both_orders():
    first = [result(SET, 0.2, temp=100), result(SET, 0.1, temp=-40), result(SET, 0.25, corner="ss")]
    for results in (first, first[::-1]):
        rows = table_rows(results)
        assert [(row.corner, row.temp, row.node) for row in rows] == [("ss", 100, 0.25), ("fs", 100, 0.2)]


# switching point

def test_switching_point_by_hand():
    inputs, outputs, source = read_sweep(CASES / "sweep_good.txt")
    # output minus input is 1.1 V at 0.4 V and -0.2 V at 0.8 V
    assert switching_point(inputs, outputs, source) == pytest.approx(0.4 + 0.4 * 1.1 / 1.3)


def test_switching_point_on_a_sample():
    assert switching_point([0.0, 0.5, 1.0], [1.0, 0.5, 0.0]) == pytest.approx(0.5)


@pytest.mark.parametrize("name, message", [
    ("sweep_garbled.txt", "cannot read"),
    ("sweep_short_row.txt", "not three voltages"),
    ("sweep_header.txt", "header"),
    ("sweep_none.txt", "no sweep"),
])
def test_unreadable_sweep_fails(name, message):
    with pytest.raises(StudyError, match=message):
        read_sweep(CASES / name)


def test_inverter_that_never_switches_fails():
    with pytest.raises(StudyError, match="does not cross"):
        switching_point(*read_sweep(CASES / "sweep_stuck.txt"))
    with pytest.raises(StudyError, match="3 times"):
        switching_point([0.0, 0.5, 1.0, 1.5, 2.0], [1.0, 0.0, 2.0, 0.0, 0.0])


# ngspice log

def read(name, returncode=0):
    return read_log((CASES / name).read_text(), returncode, 2, (100, -40), name)


def test_log_read():
    assert read("log_complete.txt") == {(0, 100.0): 2.11523e-05, (1, 100.0): 1.6, (0, -40.0): 3.2e-07,
                                        (1, -40.0): 1.59999}


@pytest.mark.parametrize("name, message", [
    ("log_missing_case.txt", "no node voltage for case 1 at -40 C"),
    ("log_empty_value.txt", "cannot read"),
    ("log_garbled.txt", "cannot read"),
    ("log_error.txt", "ngspice says"),
    ("log_truncated.txt", "stopped before"),
    ("log_twice.txt", "twice"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(StudyError, match=message):
        read(name)


def test_ngspice_exit_code_fails():
    with pytest.raises(StudyError, match="exited with 1"):
        read("log_complete.txt", returncode=1)


def test_study_reads_its_folder(tmp_path):
    netlist = Netlist.read(ROOT / "cells" / "c2_x1.spice", "c2_x1")
    study = Study(C2, netlist, Corner("fs", 1.6, (100, -40)), tmp_path)
    text = (CASES / "log_complete.txt").read_text()
    shutil.copy(CASES / "sweep_good.txt", tmp_path / "sweep_y_100.txt")
    with pytest.raises(StudyError, match="no sweep"):
        study.read(text, 0)
    shutil.copy(CASES / "sweep_good.txt", tmp_path / "sweep_y_-40.txt")
    results = study.read(text, 0)
    assert [(item.case.kind, item.temp, item.node) for item in results] == [
        ("set", 100, 2.11523e-05), ("reset", 100, 1.6), ("set", -40, 3.2e-07), ("reset", -40, 1.59999)]
    assert all(item.passed for item in results)


# netlist

def test_nodes_found_from_the_output_inverters():
    assert Netlist.read(ROOT / "cells" / "c2_x1.spice", "c2_x1").inverter("Y")[0] == "n"
    netlist = Netlist.read(ROOT / "cells" / "dl_xor2_x1.spice", "dl_xor2_x1")
    assert [netlist.inverter(rail)[0] for rail in ("Y0", "Y1")] == ["n0", "n1"]


def test_inverter_copy_is_renamed():
    netlist = Netlist.read(ROOT / "cells" / "c2_x1.spice", "c2_x1")
    _, devices = netlist.inverter("Y")
    copies = [" ".join(renamed(words, {"n": "in", "y": "out"}, "copy")) for words in devices]
    assert copies == ["XMN6_copy VGND in out VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15",
                      "XMP6_copy VPWR in out VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15"]


@pytest.mark.parametrize("name, message", [
    ("c2_x1_no_inverter.spice", "no inverter"),
    ("c2_x1_split_inverter.spice", "gates on h, n"),
])
def test_missing_node_fails(name, message):
    netlist = Netlist.read(CASES / name, "c2_x1")
    with pytest.raises(NetlistError, match=message):
        Study(C2, netlist, CORNERS[0], "unused")


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(NetlistError, match="no netlist"):
        Netlist.read(CASES / "none.spice", "c2_x1")
    with pytest.raises(NetlistError, match="no .subckt c2_x1"):
        Netlist.read(ROOT / "cells" / "dl_and2_x1.spice", "c2_x1")
    code = main(["c2_x1", "--netlist", f"c2_x1={CASES / 'none.spice'}", "--runs", str(tmp_path / "runs"),
                 "--report", str(tmp_path / "report.rst")])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err
    assert not (tmp_path / "report.rst").exists()


def test_netlist_that_opens_with_a_continuation_fails(tmp_path):
    path = tmp_path / "c2_x1.spice"
    path.write_text("+ r1 a b 1k\n.subckt c2_x1 A B Y\n.ends\n")
    with pytest.raises(NetlistError, match=f"{path}: a continuation line opens the netlist"):
        Netlist.read(path, "c2_x1")


def test_netlist_of_another_cell_fails():
    netlist = Netlist.read(ROOT / "cells" / "dl_and2_x1.spice", "dl_and2_x1")
    with pytest.raises(StudyError, match="ports"):
        Study(C2, netlist, CORNERS[0], "unused")


# against ngspice

def spice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})


def test_switching_point_against_self_biased_inverter(tmp_path):
    # an inverter with its input tied to its output settles exactly where the two are equal
    corner = Corner("fs", 1.6, (100,))
    netlist = Netlist.read(ROOT / "cells" / "c2_x1.spice", "c2_x1")
    node, devices = netlist.inverter("Y")
    deck = "\n".join([
        "* c2_x1 output inverter, self-biased",
        f".lib \"{kit.tech('combined', 'sky130.lib.spice')}\" fs",
        ".temp 100",
        "vpwr VPWR 0 1.6", "vpb VPB 0 1.6", "vgnd VGND 0 0", "vnb VNB 0 0",
        *(" ".join(renamed(words, {node: "middle", "y": "middle"}, "self")) for words in devices),
        ".control", "op", "let middle = v(middle)", "echo \"middle $&middle\"", ".endc", ".end", ""])
    second = spice(tmp_path / "self", deck)
    study = Study(C2, netlist, corner, tmp_path / "study")
    found = study.simulate()
    output = second.communicate()[0]
    assert second.returncode == 0, output[-2000:]
    middle = float(re.search(r"^middle (\S+)", output, re.M).group(1))
    assert 0.5 < middle < 1.1
    assert [item.switching for item in found] == [pytest.approx(middle, abs=0.001)] * 2


def test_fs_has_the_slow_nfet_and_the_fast_pfet(tmp_path):
    runs = {}
    for section in ("fs", "sf"):
        runs[section] = spice(tmp_path / section, "\n".join([
            f"* on-currents at {section}",
            f".lib \"{kit.tech('combined', 'sky130.lib.spice')}\" {section}",
            ".temp 27",
            "vdd d 0 1.6", "vn drain_n 0 1.6", "vp drain_p 0 0",
            "xn drain_n d 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
            "xp drain_p 0 d d sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            ".control", "op", "let n = -i(vn)", "let p = i(vp)", "echo \"on $&n $&p\"", ".endc", ".end", ""]))
    current = {}
    for section, process in runs.items():
        output = process.communicate()[0]
        assert process.returncode == 0, output[-2000:]
        current[section] = [float(value) for value in re.search(r"^on (\S+) (\S+)", output, re.M).groups()]
    assert current["fs"][0] < 0.9 * current["sf"][0]
    assert current["fs"][1] > 1.2 * current["sf"][1]

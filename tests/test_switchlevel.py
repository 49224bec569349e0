import shutil
import subprocess
from pathlib import Path

import pytest

from wisp_rail import library
from wisp_rail.spice.logic import LogicError
from wisp_rail.studies.switchlevel import check, main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "switchlevel"


def run(cell, name, capsys):
    code = main([cell, "--netlist", f"{cell}={CASES / name}"])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_every_drawn_cell_passes(capsys):
    assert main(["--netlists", str(ROOT / "cells" / "{cell}.spice")]) == 0
    out = capsys.readouterr().out
    assert "c2_x1 n (Y): 8 cases, pass" in out
    assert "dl_and2_x1 n1 (Y1)" in out and "iso_spc_x1 Y0" in out
    assert out.rstrip().endswith(f"{len(library.CELLS)} of {len(library.CELLS)} cells pass")


def test_c2_without_hold_network_floats(capsys):
    code, out, _ = run("c2_x1", "c2_x1_no_hold.spice", capsys)
    assert code == 1
    assert "n at A=1 B=0, Y=1: node 0, held at 0; no path to VGND; conducting: nothing" in out


def test_keeper_that_opposes_the_reset_fails(capsys):
    code, out, _ = run("c2_x1", "c2_x1_keeper.spice", capsys)
    assert code == 1
    assert "c2_x1 n (Y): 8 cases, 1 violation" in out
    assert "A=0 B=0, Y=1 just after an input change: node 0, reset to 1; VGND opposes it" in out
    assert "VGND through XMN1" in out


def test_hold_high_gated_by_the_rail_may_fight_the_set(capsys):
    code, out, _ = run("c2_x1", "c2_x1_hold_high.spice", capsys)
    assert code == 0, out


@pytest.mark.parametrize("cell, name, state", [
    ("c2_x1", "c2_x1_hold_high_tied.spice", "n at A=1 B=1, Y=0 just after an input change: node 1, set to 0"),
    ("dl_and2_x1", "dl_and2_x1_crossed_hold.spice", "n1 at A0=0 A1=1 B0=0 B1=1, Y0=0 Y1=0 just after an input change"),
])
def test_hold_high_gated_otherwise_may_not(cell, name, state, capsys):
    code, out, _ = run(cell, name, capsys)
    assert code == 1
    assert state in out
    assert "VPWR opposes it" in out


def test_combinational_node_left_floating_fails(capsys):
    code, out, _ = run("iso_spc_x1", "iso_spc_x1_no_hold.spice", capsys)
    assert code == 1
    assert "x0 at A0=1 A1=0 ISO=1: conducts to neither supply" in out


@pytest.mark.parametrize("name, message", [
    ("none.spice", "no netlist"),
    ("c2_x1_garbled.spice", "cannot parse 'XMN2 n B VNB"),
    ("c2_x1_ports.spice", "ports B A Y VGND VNB VPB VPWR, where c2_x1 has A B Y VGND VNB VPB VPWR"),
    ("c2_x1_unknown_gate.spice", "XMN1 is gated by yb, whose value cannot be known"),
])
def test_check_that_cannot_run_fails(name, message, capsys):
    code, out, err = run("c2_x1", name, capsys)
    assert code == 1
    assert "c2_x1: cannot decide: " in err and message in err
    assert "0 of 1 cells pass" in out


def test_expression_that_cannot_be_evaluated_fails():
    cell = library.Cell("c2_x1", ("A", "B"), ("Y",), set={"Y": "A & C"}, reset={"Y": "!A & !B"})
    with pytest.raises(LogicError, match="names C"):
        check(cell, ROOT / "cells" / "c2_x1.spice")


# case U4 of the fourth review: Y1 reset by a stack of A1 and B1 alone
def test_two_high_reset_stack_meets_the_hold_low_path(capsys):
    code, out, _ = run("dl_and2_x1", "dl_and2_x1_two_high.spice", capsys)
    assert code == 1
    assert "dl_and2_x1 n1 (Y1): 33 cases, 3 violations" in out
    assert "n1 at A0=1 A1=0 B0=0 B1=0, Y0=1 Y1=1: node 0, held at 0; VPWR opposes it" in out


# planted case S1: the hold-high pFET of Y1 gone from dl_and2_x1, in a copy

def test_planted_hold_high_missing_fails(tmp_path, capsys):
    for folder in ("cells", "wisp_rail/cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "dl_and2_hold_high_missing.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    assert main(["dl_and2_x1", "--netlist", f"dl_and2_x1={tmp_path / 'cells' / 'dl_and2_x1.spice'}"]) == 1
    out = capsys.readouterr().out
    assert "dl_and2_x1 n1 (Y1)" in out and "no path to VPWR" in out
    assert "dl_and2_x1 n0 (Y0): 33 cases, pass" in out

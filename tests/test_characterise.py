import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from wisp_rail import library
from wisp_rail.characterise import CORNERS, CharacteriseError, Session, conditions
from wisp_rail.characterise.logic import Machine, arcs, quiet, when
from wisp_rail.characterise.measure import delay, settled, slew, slowest
from wisp_rail.spice.logic import LogicError, evaluate
from wisp_rail.spice.measure import MeasureError, Waveform

ROOT = Path(__file__).resolve().parent.parent
C2 = library.CELLS["c2_x1"]


def ramp_waveform(peak, vdd=1.8):
    # input ramps 0 to vdd over 1 to 2 ns; output ramps 0 to peak over 2 to 3 ns
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    return Waveform({"time": time, "v(a)": [0, 0, vdd, vdd, vdd], "v(y)": [0, 0, 0, peak, peak]})


# crossings and delays

def test_output_just_short_of_threshold_is_no_crossing():
    waveform = ramp_waveform(0.9 - 1e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        delay(waveform, "A", "Y", True, True, 1.8)


def test_output_just_past_threshold_crosses_late_in_its_ramp():
    peak = 0.9 + 1e-6
    waveform = ramp_waveform(peak)
    # input at 50 % at 1.5 ns; output reaches 0.9 V at 2 ns + 0.9 / peak ns
    assert delay(waveform, "A", "Y", True, True, 1.8) == pytest.approx(0.5e-9 + 0.9 / peak * 1e-9, rel=1e-9)


def test_slew_by_hand():
    waveform = ramp_waveform(1.8)
    assert slew(waveform, "Y", True, 1.8) == pytest.approx(0.6e-9)
    with pytest.raises(MeasureError):
        slew(waveform, "Y", False, 1.8)


def test_output_ahead_of_input_gives_negative_delay():
    time = [0.0, 1e-9, 3e-9, 4e-9]
    waveform = Waveform({"time": time, "v(a)": [0, 0, 1.8, 1.8], "v(y)": [0, 0, 1.8, 1.8]})
    waveform.columns["v(y)"] = [0, 0.9, 1.8, 1.8]
    assert delay(waveform, "A", "Y", True, True, 1.8, after=0.5e-9) == pytest.approx(-1e-9)


def test_crossing_inside_a_window():
    # v(y) rises through 0.9 V at 1.5 ns and again at 5.5 ns
    waveform = Waveform({"time": [0.0, 1e-9, 2e-9, 3e-9, 5e-9, 6e-9], "v(y)": [0, 0, 1.8, 0, 0, 1.8]})
    assert waveform.crossing("v(y)", 0.9, True, after=0.0, before=1.51e-9) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError, match="between"):
        waveform.crossing("v(y)", 0.9, True, after=0.0, before=1.49e-9)
    assert waveform.crossing("v(y)", 0.9, True, after=1.51e-9, before=6e-9) == pytest.approx(5.5e-9)
    with pytest.raises(MeasureError, match="between"):
        waveform.crossing("v(y)", 0.9, True, after=1.51e-9, before=5.49e-9)
    # without a window the crossing in the segment that straddles after still counts, as before
    assert waveform.crossing("v(y)", 0.9, True, after=1.6e-9) == pytest.approx(1.5e-9)


def test_unsettled_output_fails():
    with pytest.raises(MeasureError, match="ends at"):
        settled(ramp_waveform(1.7), "Y", True, 1.8)
    settled(ramp_waveform(1.78), "Y", True, 1.8)


def test_integral_of_a_triangle():
    waveform = Waveform({"time": [0.0, 1.0, 2.0], "i(v)": [0.0, 2.0, 0.0]})
    assert waveform.integral("i(v)", 0.0, 2.0) == pytest.approx(2.0)
    assert waveform.integral("i(v)", 0.5, 1.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="outside"):
        waveform.integral("i(v)", 0.0, 3.0)


# the slowest side state

def test_slowest_side_state_in_both_orders():
    assert slowest([("B low", 1.0e-10), ("B high", 2.0e-10)])[0] == "B high"
    assert slowest([("B high", 2.0e-10), ("B low", 1.0e-10)])[0] == "B high"
    with pytest.raises(MeasureError):
        slowest([])


# ngspice output that cannot be read

def test_empty_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        Waveform.read(tmp_path / "r0001.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        Waveform.read(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text(" time v(y)\n 0 0\n 1e-9 nan\n")
    with pytest.raises(MeasureError, match="not finite"):
        Waveform.read(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text(" time v(y)\n 0 0\n 1e-9\n")
    with pytest.raises(MeasureError, match="fields"):
        Waveform.read(tmp_path / "short.txt")
    (tmp_path / "words.txt").write_text(" time v(y)\n 0 0\n 1e-9 oops\n")
    with pytest.raises(MeasureError):
        Waveform.read(tmp_path / "words.txt")
    (tmp_path / "header.txt").write_text(" time v(y)\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        Waveform.read(tmp_path / "header.txt")


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector"):
        ramp_waveform(1.8)["B"]


# states, arcs and walks of the C-element

def test_c_element_arcs_and_walks():
    machine = Machine(C2)
    assert machine.start().outputs == (0,)
    walks = machine.walks()
    assert len(walks) == 6
    found = {(arc.pin, arc.rising, arc.output_rising, when(arc.events, machine)) for arc in arcs(machine)}
    assert found == {("A", True, True, "B"), ("A", False, False, "!B"), ("B", True, True, "A"), ("B", False, False, "!A")}
    groups = {(group.pin, group.when) for group in quiet(machine)}
    assert groups == {("A", "!B&!Y"), ("A", "B&Y"), ("B", "!A&!Y"), ("B", "A&Y")}
    # the A rise arc needs B raised first
    arc = next(arc for arc in arcs(machine) if arc.pin == "A" and arc.rising)
    assert [(event.pin, event.rising) for event in walks[arc.events[0].before]] == [("B", True)]


def test_isolation_cell_arcs():
    machine = Machine(library.CELLS["iso_spc_x1"])
    assert machine.start().outputs == (0, 0)
    found = {(arc.pin, arc.rising, arc.output, arc.output_rising, when(arc.events, machine)) for arc in arcs(machine)}
    assert found == {
        ("A0", True, "Y0", True, "!ISO"), ("A0", False, "Y0", False, "!ISO"),
        ("ISO", True, "Y0", False, "A0"), ("ISO", False, "Y0", True, "A0"),
        ("A1", True, "Y1", True, "!ISO"), ("A1", False, "Y1", False, "!ISO"),
        ("ISO", True, "Y1", False, "A1"), ("ISO", False, "Y1", True, "A1"),
    }
    # the function holds for every input, a pair at 11 with ISO low included
    assert len(machine.walks()) == 8


def test_expressions():
    assert evaluate("A & !B | B & A", {"A": 1, "B": 0}) == 1
    assert evaluate("A ^ B & 1", {"A": 1, "B": 1}) == 0
    with pytest.raises(LogicError, match="no pin"):
        evaluate("A & C", {"A": 1, "B": 0})
    with pytest.raises(LogicError):
        evaluate("A & & B", {"A": 1, "B": 0})
    with pytest.raises(LogicError):
        evaluate("A + B", {"A": 1, "B": 0})
    with pytest.raises(LogicError):
        evaluate("", {"A": 1})


def test_undecided_start_refused():
    latch = library.Cell("hold", ("A", "B"), ("Y",), set={"Y": "A & B"}, reset={"Y": "A & !B"})
    with pytest.raises(LogicError, match="not decided"):
        Machine(latch).start()


def test_grid_and_ramp():
    assert conditions.ramp(0.12) == pytest.approx(0.2)
    assert conditions.table("c2_x1").slews[0] == 0.01
    with pytest.raises(ValueError):
        conditions.table("c2_x9")
    with pytest.raises(ValueError):
        conditions.table("c2")
    assert CORNERS["tt"].library == "wisp_rail__tt_025C_1v80"
    assert CORNERS["ss"].library == "wisp_rail__ss_100C_1v60"


def test_finer_step_into_small_loads():
    assert conditions.max_step_ps(0.0099) == 5
    assert conditions.max_step_ps(0.01) == 10
    session = Session(C2, CORNERS["tt"], "c2_x1.spice", "run")
    steps = {run.load: run.step for run in session.runs if run.kind == "arc"}
    assert [steps[index] for index in range(5)] == pytest.approx([5e-12, 5e-12, 5e-12, 10e-12, 10e-12])


# a session that cannot run must fail

def test_missing_netlist_fails(tmp_path):
    session = Session(C2, CORNERS["tt"], tmp_path / "c2_x1.spice", tmp_path / "run")
    with pytest.raises(CharacteriseError, match="no netlist"):
        session.simulate()


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "c2_x1.spice"
    netlist.write_text(".subckt other A B Y VGND VNB VPB VPWR\n.ends\n")
    session = Session(C2, CORNERS["tt"], netlist, tmp_path / "run")
    with pytest.raises(CharacteriseError, match="no .subckt c2_x1"):
        session.simulate()


def fake_ngspice(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{path.parent}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt'\necho characterisation complete\n", "ngspice says"),
    ("exit 3\n", "exited with 3"),
    ("echo 'some runs'\n", "stopped before the last run"),
    ("for n in 0001 0002; do : > r$n.txt; done\necho characterisation complete\n", "empty waveform|no waveform"),
])
def test_failed_ngspice_fails(tmp_path, monkeypatch, script, message):
    netlist = tmp_path / "c2_x1.spice"
    netlist.write_text(".subckt c2_x1 A B Y VGND VNB VPB VPWR\n.ends\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script))
    session = Session(C2, CORNERS["tt"], netlist, tmp_path / "run")
    with pytest.raises((CharacteriseError, MeasureError), match=message):
        session.simulate()


def test_cli_writes_no_liberty_when_characterisation_fails(tmp_path):
    out = tmp_path / "lib"
    result = subprocess.run([sys.executable, "-m", "wisp_rail", "liberty", "--to", str(out),
                             "--netlist", str(tmp_path / "{cell}.spice"), "--runs", str(tmp_path / "runs")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "no netlist" in result.stderr
    assert not list(out.glob("*.lib"))


def test_four_phase_walks_keep_the_protocol():
    from wisp_rail.studies.grid import FULL_ADDER

    machine = Machine(FULL_ADDER)
    states = machine.walks()
    for state in states:
        # a set output and a codeword rail both high never meet an input still arriving
        assert not (any(state.outputs) and state.outputs.count(1) != 2)
    _, events = machine.events()
    assert all(event.rising != any(event.before.outputs) for event in events)
    # the general C-element keeps its re-arrival edges
    c2_events = Machine(C2).events()[1]
    assert any(event.rising and any(event.before.outputs) for event in c2_events)


def test_statetable_of_the_c_element():
    from wisp_rail.characterise.liberty import statetable

    group, nodes = statetable(C2, Machine(C2))
    assert nodes == ["IQ"]
    assert group["table"].value == "L L : - : L, L H : - : N, H L : - : N, H H : - : H"


def test_when_covers_side_states():
    from wisp_rail.characterise.logic import Event, State

    three = library.Cell("and3", ("A", "B", "C"), ("Y",), function={"Y": "A & B"})
    machine = Machine(three)
    events = [Event(State((0, 1, c), (0,)), "A", True, State((1, 1, c), (1,))) for c in (0, 1)]
    assert when(events, machine) == "B"
    assert when(events[:1], machine) == "B&!C"


# each switching point: a run right after the walk and one from the settled side state

def test_midway_of_walked_and_settled():
    from wisp_rail.characterise.session import midway

    assert midway([(1.0, 2.0, 3.0), (3.0, 2.0, -1.0)]) == (2.0, 2.0, 1.0)
    assert midway([(3.0, 2.0, -1.0), (1.0, 2.0, 3.0)]) == (2.0, 2.0, 1.0)
    for figures in ([(1.0, 2.0, 3.0)], [(1.0, 2.0, 3.0)] * 3):
        with pytest.raises(MeasureError, match="not the walked and the settled"):
            midway(figures)


def test_every_switching_point_runs_walked_and_settled():
    session = Session(library.CELLS["dl_and2_x1"], CORNERS["ss"], "dl_and2_x1.spice", "run")
    vdd = CORNERS["ss"].vdd
    for (event, i, j), (walked, settled_run) in session.switching.items():
        assert (walked.kind, settled_run.kind) == ("arc", "settled")
        assert walked.walk and not settled_run.walk and not walked.pull
        assert settled_run.edge == pytest.approx(conditions.SETTLED_EDGE_NS * 1e-9)
        for pin, level in zip(session.machine.inputs, event.before.inputs):
            assert settled_run.drive[pin][0] == (0.0, level * vdd)
        assert settled_run.pull == {pin: value * vdd for pin, value in zip(session.machine.outputs, event.before.outputs)}
        assert settled_run.step == walked.step and settled_run.loads == walked.loads


def test_deck_pulls_only_settled_runs(tmp_path):
    netlist = tmp_path / "c2_x1.spice"
    netlist.write_text(".subckt c2_x1 A B Y VGND VNB VPB VPWR\n.ends\n")
    session = Session(C2, CORNERS["tt"], netlist, tmp_path / "run")
    pulls = [line for line in session.deck().splitlines() if line.startswith("alter @v_pull")]
    assert len(pulls) == len(session.runs)
    held = sum(1 for line in pulls if line.endswith("[ 0.000000e+00 0 ]"))
    assert held == sum(1 for run in session.runs if run.kind != "settled")


@pytest.mark.parametrize("order", [(1.2e-10, 0.9e-10), (0.9e-10, 1.2e-10)])
def test_spread_keeps_greatest_and_least_in_both_orders(order):
    from wisp_rail.characterise.session import Figures

    session = Session(C2, CORNERS["tt"], "c2_x1.spice", "run")
    found = Figures(session)
    arc = session.arcs[0]
    event = arc.events[0]
    for settled_delay in order:
        found.spread([(1e-10, 0, 0), (settled_delay, 0, 0)], arc, event, 0, 0)
    (most, _), (least, _) = found.spreads
    assert most == pytest.approx(0.2) and least == pytest.approx(-0.1)
    # a negative delay, an output ahead of a slow ramp, has no share
    found.spread([(-1e-11, 0, 0), (1e-10, 0, 0)], arc, event, 0, 0)
    found.spread([(1e-10, 0, 0), (-1e-11, 0, 0)], arc, event, 0, 0)
    assert [share for share, _ in found.spreads] == pytest.approx([0.2, -0.1])

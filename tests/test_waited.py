from pathlib import Path

import pytest

from waves import wrdata
from wisp_rail import library
from wisp_rail.benches import waited
from wisp_rail.characterise import conditions as cond
from wisp_rail.characterise.logic import Machine
from wisp_rail.characterise.session import Run, Session
from wisp_rail.spice.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
AND2 = Machine(library.CELLS["dl_and2_x1"])
VDD = 1.8


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def tables(machine=AND2, corner="tt"):
    found = waited.figures.collect(machine.cell, waited.liberty(corner))
    return {case: waited.table_delay(found, case, "test") for case in waited.cases(machine)}


def run(folder, machine=AND2, factor=lambda case: 1.0, held=None, corner="tt"):
    """A run folder whose output falls, after each measured edge, by the table's delay times factor(case)."""
    folder.mkdir(exist_ok=True)
    table = tables(machine, corner)
    for number, case in enumerate(waited.cases(machine), 1):
        points, edge = waited.timeline(machine, case)
        middle = edge + cond.ramp(case.slew_ns) * 1e-9 / 2
        fall = middle + table[case] * factor(case) * 1e-12
        level = VDD if held is None else held
        vectors = {f"v({pin.lower()})": [(moment, value * VDD) for moment, value in points[pin]]
                   for pin in machine.inputs}
        for pin in machine.outputs:
            vectors[f"v({pin.lower()})"] = [(0.0, level), (fall - 10e-12, level), (fall + 10e-12, 0.0)]
        end = waited.stop(machine, case)
        moments = {0.0, edge - 1e-12, end} | {moment for values in vectors.values() for moment, _ in values
                                               if 0 <= moment <= end}
        moments |= {edge + k * 1e-12 for k in range(0, int((end - edge) * 1e12), 2)}
        times = sorted({round(moment, 14) for moment in moments})
        wrdata(folder / f"w{number:03d}.txt", vectors, times)
    return folder


# the allowance

def test_within_two_ps_counts_as_nothing():
    assert waited.error_pct(102.0, 100.0) == 0.0
    assert waited.error_pct(98.0, 100.0) == 0.0
    assert waited.error_pct(102.01, 100.0) == pytest.approx(2.01)


def test_just_past_five_percent():
    # above and below ngspice, one just within and one just past 5 % of ngspice's figure
    assert waited.error_pct(1000.0, 1052.5) == pytest.approx(52.5 / 1052.5 * 100)
    assert waited.error_pct(1000.0, 1052.5) < waited.ALLOWED_PCT < waited.error_pct(1000.0, 1052.7)
    assert waited.error_pct(1000.0, 952.5) < waited.ALLOWED_PCT < waited.error_pct(1000.0, 952.3)


def test_no_simulated_delay_fails():
    with pytest.raises(MeasureError):
        waited.error_pct(100.0, 0.0)


@pytest.mark.parametrize("values", [[1.0, 6.0], [6.0, 1.0]])
def test_worst_in_both_orders(values):
    assert waited.worst(values, "x") == 6.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no x"):
        waited.worst([], "x")


# the cases and the deck

def test_return_arcs_from_b_only():
    found = {(arc.pin, arc.output) for arc in waited.returns(AND2)}
    assert found == {("B0", "Y0"), ("B1", "Y0"), ("B0", "Y1"), ("B1", "Y1")}


def test_held_edge_follows_the_walk_by_the_hold():
    case = next(case for case in waited.cases(AND2) if case.kind == "held")
    points, edge = waited.timeline(AND2, case)
    last = max(moment for pin, values in points.items() if pin != case.event.pin for moment, _ in values)
    walked = [moment for moment, _ in points[case.event.pin]][:-2] + [last]
    assert edge - max(walked) == pytest.approx(waited.HOLD_NS * 1e-9)


@pytest.mark.parametrize("name", waited.CELLS)
def test_walked_run_is_the_characterisers(name):
    # the same corners of every input as the characteriser's walked run of that side state and point
    machine = Machine(library.CELLS[name])
    session = Session(machine.cell, cond.CORNERS["tt"], "unused.spice", "unused")
    for case in (case for case in waited.cases(machine) if case.kind == "walked"):
        points, edge = waited.timeline(machine, case)
        run = session.timed(Run("r", "arc", ()), machine.walks()[case.event.before], case.event,
                            case.slew_ns, case.load_pf)
        assert edge == pytest.approx(run.edge)
        for pin in machine.inputs:
            assert [(pytest.approx(moment), level * VDD) for moment, level in points[pin]] == run.drive[pin]
        assert waited.step_ps(case) * 1e-12 == pytest.approx(run.step)


@pytest.mark.parametrize("name", waited.CELLS)
def test_walked_edge_half_a_ns_after_the_walk(name):
    machine = Machine(library.CELLS[name])
    for case in (case for case in waited.cases(machine) if case.kind == "walked"):
        points, edge = waited.timeline(machine, case)
        last = max(moment for values in points.values() for moment, _ in values if moment < edge)
        assert edge - last == pytest.approx(cond.WALK_QUIET_NS * 1e-9)


def test_settled_edge_from_the_side_state():
    case = next(case for case in waited.cases(AND2) if case.kind == "settled")
    points, edge = waited.timeline(AND2, case)
    assert edge == pytest.approx(waited.SETTLED_EDGE_NS * 1e-9)
    for pin, level in zip(AND2.inputs, case.event.before.inputs):
        assert points[pin][0] == (0.0, level)


def test_deck_runs_every_case_from_signoffs_files():
    text = waited.deck(AND2, Path("/h/header.spice"), Path("/n/cells.spice"), VDD)
    assert '.include "/h/header.spice"' in text and '.include "/n/cells.spice"' in text
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(waited.cases(AND2))
    steps = [waited.step_ps(case) for case in waited.cases(AND2)]
    assert [line.split()[4] for line in trans] == [f"{step * 1e-12:.3e}" for step in steps]
    assert {step for case, step in zip(waited.cases(AND2), steps) if case.kind != "walked"} == {10}
    assert {step for case, step in zip(waited.cases(AND2), steps) if case.kind == "walked"} == {5, 10}


# figures of a run

def test_exact_run_gives_nothing(tmp_path):
    found = waited.measure(run(tmp_path / "r"), "dl_and2_x1", VDD, "tt")
    assert found == {"dl_and2_x1_return_walked_pct": 0.0, "dl_and2_x1_return_held_pct": 0.0,
                     "dl_and2_x1_return_settled_pct": 0.0, "dl_and2_x1_return_waited_pct": 0.0}


def test_held_run_just_past_the_allowance(tmp_path):
    first = next(case for case in waited.cases(AND2) if case.kind == "held")
    found = waited.measure(run(tmp_path / "r", factor=lambda case: 1.06 if case == first else 1.0),
                           "dl_and2_x1", VDD, "tt")
    assert found["dl_and2_x1_return_held_pct"] == pytest.approx(0.06 / 1.06 * 100, abs=0.02)
    assert found["dl_and2_x1_return_settled_pct"] == 0.0
    assert found["dl_and2_x1_return_waited_pct"] == found["dl_and2_x1_return_held_pct"]


@pytest.mark.parametrize("sense", [1.06, 1 / 1.06])
def test_walked_run_six_percent_off(tmp_path, sense):
    # the walked runs of one entry 6 % slower or faster than the table at the least slew and load;
    # the waited figure stays
    first = next(case for case in waited.cases(AND2) if case.kind == "walked")
    assert (first.slew, first.load) == (0, 0)
    found = waited.measure(run(tmp_path / "r", factor=lambda case: sense if case.entry == first.entry else 1.0),
                           "dl_and2_x1", VDD, "tt")
    assert found["dl_and2_x1_return_walked_pct"] > waited.ALLOWED_PCT
    assert found["dl_and2_x1_return_walked_pct"] == pytest.approx(abs(1 - 1 / sense) * 100, rel=0.02)
    assert found["dl_and2_x1_return_waited_pct"] == 0.0


@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_side_state_of_an_entry(tmp_path, slow):
    # the two side states of one entry, the slower one 10 % over the table, in either order
    entry = next(case.entry for case in waited.cases(AND2)
                 if case.kind == "settled" and len(case.arc.events) == 2)
    pair = [case for case in waited.cases(AND2) if case.entry == entry]
    found = waited.measure(run(tmp_path / "r", factor=lambda case: 1.10 if case == pair[slow] else 1.0),
                           "dl_and2_x1", VDD, "tt")
    assert found["dl_and2_x1_return_settled_pct"] == pytest.approx(0.10 / 1.10 * 100, abs=0.02)


def test_output_not_held_before_the_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="not held high"):
        waited.measure(run(tmp_path / "r", held=0.5 * VDD), "dl_and2_x1", VDD, "tt")


def test_missing_waveform_fails(tmp_path):
    folder = run(tmp_path / "r")
    (folder / "w002.txt").unlink()
    with pytest.raises(MeasureError, match="no waveform"):
        waited.measure(folder, "dl_and2_x1", VDD, "tt")


def test_garbled_waveform_fails(tmp_path):
    folder = run(tmp_path / "r")
    path = folder / "w001.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        waited.measure(folder, "dl_and2_x1", VDD, "tt")


def test_run_at_another_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="V, the run at"):
        waited.measure(run(tmp_path / "r"), "dl_and2_x1", 1.6, "tt")


def test_unknown_corner_and_cell_fail(tmp_path):
    with pytest.raises(MeasureError, match="not one of"):
        waited.measure(tmp_path, "dl_and2_x1", VDD, "nocorner")
    with pytest.raises(MeasureError, match="not one of"):
        waited.measure(tmp_path, "c2_x1", VDD, "tt")


def test_missing_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(waited, "LIBRARY", str(tmp_path / "{library}.lib"))
    with pytest.raises(MeasureError, match="no Liberty"):
        waited.liberty("tt")


def test_point_off_the_grid_fails():
    case = next(case for case in waited.cases(AND2) if case.kind == "held")
    found = waited.figures.collect(AND2.cell, waited.liberty("tt"))
    with pytest.raises(MeasureError, match="no point"):
        waited.table_delay(found, waited.Case(case.arc, case.event, 5, 0, "held"), "test")


def test_command_without_signoffs_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert waited.main(["dl_and2_x1"]) == 1
    assert "SIGNOFF_HEADER names no file" in capsys.readouterr().err

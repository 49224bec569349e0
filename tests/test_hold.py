from pathlib import Path

import pytest

from waves import wrdata
from wisp_rail import library
from wisp_rail.benches import hold
from wisp_rail.spice.logic import evaluate
from wisp_rail.spice.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.6
US = 1e-6
START, STOP = hold.hold_start(), hold.stop()
NODES = hold.nodes()


def edges():
    first = START + hold.AGGRESSOR_US * US / 2
    return [first + index * hold.AGGRESSOR_US * US for index in range(int(hold.HOLD_US / hold.AGGRESSOR_US))]


def correct(vdd=VDD):
    """Breakpoints of a run in which every held rail and node sits at its rail, with the aggressor swinging."""
    vectors = {"v(vpwr)": [(0.0, vdd)]}
    level, points = 0.0, [(0.0, 0.0)]
    for moment in edges():
        points += [(moment - 1e-9, level), (moment + 1e-9, vdd - level)]
        level = vdd - level
    vectors["v(aggressor)"] = points
    for instance, state in hold.plan():
        cell = library.CELLS[state.cell]
        for pin in cell.inputs:
            vectors[f"v({hold.net(instance, pin)})"] = [(0.0, vdd if pin in state.high else 0.0)]
        for rail in state.held:
            high = vdd * state.level(rail)
            vectors[f"v({hold.net(instance, rail)})"] = [(0.0, high)]
            vectors[f"v(x{instance}.{NODES[state.cell][rail]})"] = [(0.0, vdd - high)]
    return vectors


def write_wave(folder, vectors, stop=STOP):
    times = sorted({round(moment, 12) for points in vectors.values() for moment, _ in points if moment < stop} | {stop})
    return wrdata(Path(folder) / hold.WAVEFORM, vectors, times)


def rail(instance, name):
    return f"v({hold.net(instance, name)})"


def droop(vectors, instance, name, share, vdd=VDD):
    """The held rail moves share of VPWR away from its level in the last microsecond."""
    state = dict(hold.plan())[instance]
    level = vdd * state.level(name)
    away = level - share * vdd if level else share * vdd
    vectors[rail(instance, name)] = [(0.0, level), (STOP - US, level), (STOP, away)]


# reachable states

def test_state_counts():
    counts = {}
    for instance, state in hold.plan():
        counts[state.cell] = counts.get(state.cell, 0) + 1
    assert counts == {"c2_x1": 4, "dl_and2_x1": 14, "dl_xor2_x1": 16}


@pytest.mark.parametrize("name", ["c2_x1", "dl_and2_x1", "dl_xor2_x1"])
def test_every_state_holds_from_both_levels(name):
    cell = library.CELLS[name]
    found = hold.states(cell)
    for state in found:
        values = {pin: int(pin in state.high) for pin in cell.inputs}
        assert not cell.legal or evaluate(cell.legal, values)
        for rail in state.held:
            assert not evaluate(cell.set[rail], values) and not evaluate(cell.reset[rail], values)
    for rail in cell.outputs:
        levels = {state.level(rail) for state in found if rail in state.held}
        assert levels == {0, 1}


def test_direct_logic_holds_a_rail_low_beside_its_set_pair():
    found = hold.states(library.CELLS["dl_and2_x1"])
    codeword = [state for state in found if state.high == ("A0", "B0")]
    assert len(codeword) == 1
    assert codeword[0].held == ("Y1",) and codeword[0].outputs == (1, 0)


def test_events_follow_four_phase():
    for instance, state in hold.plan():
        cell = library.CELLS[state.cell]
        high, outputs = set(), tuple(0 for _ in cell.outputs)
        for pin, rising in state.events:
            assert (pin, rising) in hold.moves(cell, frozenset(high), outputs)
            high = high | {pin} if rising else high - {pin}
            outputs = hold.settle(cell, high, outputs)
        assert tuple(pin for pin in cell.inputs if pin in high) == state.high
        assert outputs == state.outputs
        assert hold.event_time(len(state.events)) < START


def test_pairs_and_single_inputs():
    assert hold.groups(library.CELLS["dl_and2_x1"]) == [("A0", "A1"), ("B0", "B1")]
    assert hold.groups(library.CELLS["c2_x1"]) == [("A",), ("B",)]


# deck

def test_deck_is_the_generators():
    assert (ROOT / "benches" / "hold.sp").read_text() == hold.deck()


def test_deck_states_its_title_slew_and_step():
    lines = hold.deck().splitlines()
    assert not lines[0].startswith(("*", "."))
    assert hold.COMMAND in lines[1]
    assert any(line.startswith("*") and "input ramps 100 ps" in line for line in lines)
    assert any(line.startswith("*") and "time step at most 10 ns" in line for line in lines)
    assert "tran 10n 100010n 0 10n" in lines
    assert "echo max_step_ns = 10" in lines
    assert "echo input_ramp_ps = 100" in lines


def test_every_held_rail_meets_the_aggressor():
    lines = hold.deck().splitlines()
    couplings = [line.split() for line in lines if line.startswith("c_")]
    held = [(instance, rail) for instance, state in hold.plan() for rail in state.held]
    assert len(couplings) == len(held)
    for (instance, name), fields in zip(held, couplings):
        assert fields[1:] == [hold.net(instance, name), "aggressor", "1f"]
    assert "vaggressor aggressor 0 pulse(0 {vdd} 2510n 100p 100p 4999.9n 10000n)" in lines


# figures of a correct run

def test_post_of_a_correct_run(tmp_path):
    write_wave(tmp_path, correct())
    values = hold.measure(tmp_path, VDD)
    assert sorted(values) == sorted(f"{cell}_{figure}" for cell in ("c2_x1", "dl_and2_x1", "dl_xor2_x1")
                                    for figure in ("droop_pct", "worst_pct", "node_pct"))
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in values.values())


@pytest.mark.parametrize("share", [0.099, 0.101])
@pytest.mark.parametrize("instance, name", [("c2_x1_1", "Y"), ("c2_x1_3", "Y"), ("dl_and2_x1_5", "Y1"),
                                            ("dl_xor2_x1_16", "Y0")])
def test_droop_either_side_of_the_limit(tmp_path, instance, name, share):
    vectors = correct()
    droop(vectors, instance, name, share)
    write_wave(tmp_path, vectors)
    values = hold.measure(tmp_path, VDD)
    cell = dict(hold.plan())[instance].cell
    assert values[f"{cell}_droop_pct"] == pytest.approx(100 * share, abs=1e-6)
    assert values[f"{cell}_worst_pct"] == pytest.approx(100 * share, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_state_in_either_order(tmp_path, order):
    vectors = correct()
    shares = (0.03, 0.07) if order else (0.07, 0.03)
    droop(vectors, "dl_and2_x1_1", "Y0", shares[0])
    droop(vectors, "dl_and2_x1_9", "Y0", shares[1])
    write_wave(tmp_path, vectors)
    assert hold.measure(tmp_path, VDD)["dl_and2_x1_droop_pct"] == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_rail_in_either_order(tmp_path, order):
    vectors = correct()
    shares = (0.02, 0.05) if order else (0.05, 0.02)
    droop(vectors, "dl_xor2_x1_9", "Y0", shares[0])
    droop(vectors, "dl_xor2_x1_9", "Y1", shares[1])
    write_wave(tmp_path, vectors)
    assert hold.measure(tmp_path, VDD)["dl_xor2_x1_droop_pct"] == pytest.approx(5.0, abs=1e-6)


def test_a_glitch_counts_during_the_hold_not_at_its_end(tmp_path):
    vectors = correct()
    moment = edges()[3]
    vectors[rail("c2_x1_2", "Y")] = [(0.0, 0.0), (moment, 0.0), (moment + 1e-10, 0.4 * VDD), (moment + 1e-9, 0.0)]
    write_wave(tmp_path, vectors)
    values = hold.measure(tmp_path, VDD)
    assert values["c2_x1_worst_pct"] == pytest.approx(40.0, abs=1e-6)
    assert values["c2_x1_droop_pct"] == pytest.approx(0.0, abs=1e-9)


def test_internal_node_distance(tmp_path):
    vectors = correct()
    node = f"v(xdl_and2_x1_2.{NODES['dl_and2_x1']['Y1']})"
    vectors[node] = [(0.0, VDD), (STOP - US, VDD), (STOP, 0.6 * VDD)]
    write_wave(tmp_path, vectors)
    values = hold.measure(tmp_path, VDD)
    assert values["dl_and2_x1_node_pct"] == pytest.approx(40.0, abs=1e-6)
    assert values["dl_and2_x1_droop_pct"] == pytest.approx(0.0, abs=1e-9)


# runs that must fail

def test_missing_waveform(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        hold.measure(tmp_path, VDD)


def test_truncated_run(tmp_path):
    write_wave(tmp_path, correct(), stop=STOP / 2)
    with pytest.raises(MeasureError, match="before the hold ends"):
        hold.measure(tmp_path, VDD)


def test_garbled_line(tmp_path):
    path = write_wave(tmp_path, correct())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        hold.measure(tmp_path, VDD)


def test_missing_vector(tmp_path):
    vectors = correct()
    del vectors[rail("dl_xor2_x1_4", "Y1")]
    write_wave(tmp_path, vectors)
    with pytest.raises(MeasureError, match="no vector"):
        hold.measure(tmp_path, VDD)


def test_run_of_another_corner(tmp_path):
    write_wave(tmp_path, correct(vdd=1.8))
    with pytest.raises(MeasureError, match="vpwr"):
        hold.measure(tmp_path, VDD)


def test_quiet_aggressor(tmp_path):
    vectors = correct()
    vectors["v(aggressor)"] = [(0.0, 0.0)]
    write_wave(tmp_path, vectors)
    with pytest.raises(MeasureError, match="aggressor"):
        hold.measure(tmp_path, VDD)


def test_input_off_its_level(tmp_path):
    vectors = correct()
    vectors[rail("c2_x1_3", "B")] = [(0.0, VDD), (STOP / 2, VDD), (STOP / 2 + US, 0.9 * VDD)]
    write_wave(tmp_path, vectors)
    with pytest.raises(MeasureError, match="should be at"):
        hold.measure(tmp_path, VDD)


def test_post_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.6")
    assert hold.main(["post"]) == 1
    assert "no folder" in capsys.readouterr().err

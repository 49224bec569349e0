from pathlib import Path

import pytest

from wisp_rail import library
from wisp_rail.benches import hold
from wisp_rail.studies import holdstudy
from wisp_rail.characterise.conditions import CORNERS
from wisp_rail.spice.measure import MeasureError
from wisp_rail.spice.netlist import Netlist
from wisp_rail.studies.writability import StudyError

ROOT = Path(__file__).resolve().parent.parent
PLAN = dict(hold.plan())


def held(instance, rail, end, during=0.0, node=0.0):
    return hold.Hold(instance, PLAN[instance], rail, end, during, node)


def session(source, only, holds):
    one = holdstudy.Session(source, holdstudy.CORNERS[0], {}, only, Path("unused"))
    one.holds = holds
    return one


# limits

def test_limits_are_the_specifications():
    bounds = holdstudy.limits(ROOT / holdstudy.LIMITS)
    assert bounds["c2_x1"] == 10 and bounds["dl_and2_x1"] == 10 and bounds["dl_xor2_x1"] == 10


def test_missing_limits_fail(tmp_path):
    with pytest.raises(StudyError):
        holdstudy.limits(tmp_path / "none.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(StudyError):
        holdstudy.limits(path)


# outcome of a row

@pytest.mark.parametrize("end, outcome", [(9.99, "holds"), (10.01, "droops"), (49.9, "droops"), (50.0, "loses its state")])
def test_outcome_either_side_of_each_bound(end, outcome):
    found = holdstudy.rows([session("drawn", ["c2_x1"], [held("c2_x1_1", "Y", end)])], {"c2_x1": 10.0})
    assert found[0].outcome == outcome
    assert found[0].result == ("pass" if outcome == "holds" else "miss")
    assert holdstudy.misses(found, []) == ([] if outcome == "holds" else [f"c2_x1 at sf {outcome}"])


def test_planted_copy_is_caught_at_one_corner():
    bounds = {"c2_x1": 10.0}
    kept = session("s1", ["c2_x1"], [held("c2_x1_1", "Y", 3.0)])
    lost = holdstudy.Session("s1", holdstudy.CORNERS[1], {}, ["c2_x1"], Path("unused"))
    lost.holds = [held("c2_x1_1", "Y", 97.0)]
    found = holdstudy.rows([kept, lost], bounds)
    assert [row.result for row in found] == ["not caught", "caught"]
    assert holdstudy.copies(found) == {"s1": ["fs"]}
    assert holdstudy.misses(found, []) == []
    assert holdstudy.misses(holdstudy.rows([kept], bounds), []) == ["s1 keeps its state at every corner"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_each_figure_in_either_order(order):
    first = held("dl_and2_x1_1", "Y0", 2.0, during=30.0, node=1.0)
    second = held("dl_and2_x1_9", "Y1", 6.0, during=20.0, node=4.0)
    pair = [first, second] if order else [second, first]
    row = holdstudy.rows([session("drawn", ["dl_and2_x1"], pair)], {"dl_and2_x1": 10.0})[0]
    assert row.worst is second
    assert row.during == 30.0 and row.node == 4.0


def test_cell_without_a_limit_fails():
    with pytest.raises(StudyError, match="no hold row"):
        holdstudy.rows([session("drawn", ["c2_x1"], [held("c2_x1_1", "Y", 1.0)])], {})


def test_cell_without_a_hold_fails():
    with pytest.raises(MeasureError):
        holdstudy.rows([session("drawn", ["c2_x1"], [])], {"c2_x1": 10.0})


# drift against leakage over capacitance

def drift(rate, current=1e-12, capacitance=2e-15):
    return holdstudy.Drift("c2_x1_1", PLAN["c2_x1_1"], "Y", 0.8, rate, current, capacitance)


@pytest.mark.parametrize("ratio, passed", [(1.99, True), (2.01, False), (0.51, True), (0.49, False), (-1.0, False)])
def test_drift_within_a_factor_of_two(ratio, passed):
    estimate = 1e-12 / 2e-15
    assert drift(ratio * estimate).passed == passed


def test_operating_point_read():
    text = "drift current -2.5e-12\ndrift capacitance 3.1e-15\ndrift complete\n"
    assert holdstudy.read_operating(text, "log") == (-2.5e-12, 3.1e-15)


@pytest.mark.parametrize("text, message", [
    ("drift current -2.5e-12\ndrift capacitance 3.1e-15\n", "stopped"),
    ("drift capacitance 3.1e-15\ndrift complete\n", "no current"),
    ("drift current x2.5\ndrift capacitance 3.1e-15\ndrift complete\n", "cannot read"),
    ("drift current 1e-12\ndrift capacitance -1e-16\ndrift complete\n", "capacitance"),
])
def test_operating_point_that_cannot_be_read(text, message):
    with pytest.raises(MeasureError, match=message):
        holdstudy.read_operating(text, "log")


def test_operating_deck_forces_the_node_at_the_states_levels():
    netlist = Netlist.read(ROOT / "cells" / "c2_x1.spice", "c2_x1")
    state = PLAN["c2_x1_3"]
    text = holdstudy.operating_deck(netlist, library.CELLS["c2_x1"], state, "n", 0.8, CORNERS["ss"])
    lines = text.splitlines()
    assert "vforce n 0 dc 0.800000 ac 1" in lines
    assert "vdrift_a A 0 0" in lines and "vdrift_b B 0 1.6" in lines
    assert "cdrift_y Y 0 1f" in lines
    assert any(line.startswith(".lib") and line.endswith(" ss") for line in lines)


# logs and arguments

def test_failed_run_fails():
    with pytest.raises(StudyError, match="exited"):
        holdstudy.check_log("", 1, "log")
    with pytest.raises(StudyError, match="says"):
        holdstudy.check_log("Error: no such vector\n", 0, "log")


@pytest.mark.parametrize("item", ["s1=dl_and2_x1", "s1=iso_spc_x1=path", "s1=nocell=path", "=dl_and2_x1=path"])
def test_bad_copy_argument(item):
    with pytest.raises(StudyError):
        holdstudy.parse_copies([item], "--planted")

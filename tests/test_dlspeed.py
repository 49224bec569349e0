from pathlib import Path

import pytest

from waves import wrdata
from wisp_rail import library
from wisp_rail.studies import dlspeed, nodes, variants
from wisp_rail.spice.measure import MeasureError
from wisp_rail.studies.writability import StudyError

GATE = "dl_and2_x1"
BOUNDS = {GATE: 10.0}


def figures(variant="dual_one", cycle=400.0, hold=1.0, margin=0.2, faults=0, columns=26, early=0):
    one = dlspeed.Figures(dlspeed.Candidate(GATE, variant, Path("nowhere.spice"), "schematic"))
    for corner in dlspeed.SPEED_CORNERS:
        for load in dlspeed.LOADS:
            one.speed[corner, load] = {f"{GATE}_cycle_ps": cycle, f"{GATE}_early": early, f"{GATE}_late": 0,
                                       f"{GATE}_rails11": 0}
    one.holds = {corner: hold for corner in dlspeed.HOLD_CORNERS}
    one.writability = {"ss": margin, "fs": margin, "sf": margin}
    one.switch_faults = faults
    one.columns = (columns, "drawn")
    return one


def test_eligible_variant_has_no_reason():
    assert dlspeed.passes(figures(), BOUNDS) == []


@pytest.mark.parametrize("change, word", [
    ({"hold": 10.01}, "hold"), ({"margin": -0.001}, "writability"), ({"margin": 0.0}, "writability"),
    ({"faults": 1}, "switch level"), ({"columns": 29}, "columns"), ({"early": 1}, "early"),
])
def test_just_past_each_limit_is_refused(change, word):
    reasons = dlspeed.passes(figures(**change), BOUNDS)
    assert reasons and word in " ".join(reasons)


def test_at_each_limit_is_eligible():
    assert dlspeed.passes(figures(hold=10.0, columns=28, margin=0.001), BOUNDS) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_is_the_least_cycle_in_either_order(order):
    fast, slow = figures("dual_one", cycle=380.0), figures("gated_one", cycle=420.0)
    pair = [fast, slow]
    found = [pair[index] for index in order]
    assert dlspeed.choose(found, BOUNDS) is fast


def test_a_faster_variant_that_fails_is_not_chosen():
    fast, slow = figures("gated_two", cycle=300.0, columns=35), figures("gated_one", cycle=420.0)
    assert dlspeed.choose([fast, slow], BOUNDS) is slow
    assert dlspeed.choose([fast], BOUNDS) is None


@pytest.mark.parametrize("drop", ["hold", "writability", "speed", "rails11", "switch", "bound"])
def test_a_figure_not_measured_fails_the_choice(drop):
    one, bounds = figures(), dict(BOUNDS)
    if drop == "hold":
        del one.holds["sf"]
    elif drop == "writability":
        del one.writability["fs"]
    elif drop == "speed":
        del one.speed["ss", "same"]
    elif drop == "rails11":
        del one.speed["tt", "bench"][f"{GATE}_rails11"]
    elif drop == "switch":
        one.switch_faults = None
    else:
        bounds = {}
    with pytest.raises(StudyError):
        dlspeed.passes(one, bounds)


def test_missing_figure_fails():
    one = figures()
    del one.speed["ss", "same"]
    with pytest.raises(StudyError):
        dlspeed.value(one, "ss", "same", "cycle_ps")
    with pytest.raises(StudyError):
        dlspeed.value(figures(), "tt", "bench", "energy_fj")


def test_gate_lines_per_input(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(variants.netlist(GATE, "dual_one"))
    # A0 3 n / 3 p, A1 3 / 4, B0 2 / 4, B1 2 / 4, and one line each for Y0, Y1, n0, n1
    assert dlspeed.poly_columns(path, GATE) == 19


def test_columns_scale_from_the_drawn_gate(tmp_path):
    drawn, other = tmp_path / "drawn.spice", tmp_path / "other.spice"
    drawn.write_text(variants.netlist(GATE, "gated_one"))
    other.write_text(variants.netlist(GATE, "dual_one"))
    known = dlspeed.drawn_columns(GATE)
    estimate = dlspeed.columns(dlspeed.Candidate(GATE, "dual_one", other, "schematic"), "gated_one", drawn)
    assert estimate == (-(-known * 19 // 14), "estimate")
    assert dlspeed.columns(dlspeed.Candidate(GATE, "gated_one", drawn, "schematic"), "gated_one", drawn) == (known, "drawn")


def test_cap_deck_ramps_one_pin_per_instance():
    text = dlspeed.cap_deck(dlspeed.Candidate(GATE, "dual_one", Path("x.spice"), "schematic"),
                            dlspeed.LOCKED["tt"], "kit.spice")
    cell = library.CELLS[GATE]
    for pin in cell.inputs:
        instance = next(line for line in text.splitlines() if line.startswith(f"x_{pin.lower()} "))
        nets = dict(zip(cell.ports, instance.split()[1:-1]))
        assert nets[pin] == f"in_{pin.lower()}"
        assert all(nets[other] == "0" for other in cell.inputs if other != pin)


def cap_wave(path, farads, vdd=1.8, pins=("A0", "A1", "B0", "B1")):
    """Source currents of a pin charged over the rising ramp and discharged over the falling one."""
    start, ramp, keep = (value * 1e-9 for value in dlspeed.CAP_RAMP_NS)
    current = farads * vdd / ramp
    fall = start + ramp + keep
    points = [(0.0, 0.0), (start, 0.0), (start + 1e-15, -current), (start + ramp, -current), (start + ramp + 1e-15, 0.0),
              (fall, 0.0), (fall + 1e-15, current), (fall + ramp, current), (fall + ramp + 1e-15, 0.0),
              (start + 2 * ramp + 2 * keep, 0.0)]
    times = sorted({round(moment, 15) for moment, _ in points} | {round(index * 1e-11, 15) for index in range(421)})
    return wrdata(path / dlspeed.CAP_WAVEFORM, {f"i(v_{pin.lower()})": points for pin in pins}, times)


def test_input_capacitance_from_the_source_charge(tmp_path):
    cap_wave(tmp_path, 2e-15)
    found = dlspeed.read_caps(tmp_path, library.CELLS[GATE], 1.8)
    assert found["A0"] == pytest.approx(2.0, rel=0.02)


def test_missing_or_garbled_cap_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        dlspeed.read_caps(tmp_path, library.CELLS[GATE], 1.8)
    cap_wave(tmp_path, 2e-15, pins=("A0", "A1", "B0"))
    with pytest.raises(MeasureError):
        dlspeed.read_caps(tmp_path, library.CELLS[GATE], 1.8)
    (tmp_path / dlspeed.CAP_WAVEFORM).write_text("time i(v_a0)\n0 x\n")
    with pytest.raises(MeasureError):
        dlspeed.read_caps(tmp_path, library.CELLS[GATE], 1.8)


def test_current_of_the_wrong_sense_fails(tmp_path):
    cap_wave(tmp_path, -2e-15)
    with pytest.raises(MeasureError):
        dlspeed.read_caps(tmp_path, library.CELLS[GATE], 1.8)


@pytest.mark.parametrize("study, ok", [(7.0, True), (14.0, True), (6.99, False), (14.01, False)])
def test_capacitance_agreement_at_and_past_each_bound(study, ok):
    if ok:
        rows = dlspeed.agreement({"A0": study}, {"A0": 10.0}, "here")
        assert rows[0][3] == pytest.approx(study / 10.0)
    else:
        with pytest.raises(StudyError):
            dlspeed.agreement({"A0": study}, {"A0": 10.0}, "here")


def test_capacitance_agreement_needs_every_pin():
    with pytest.raises(StudyError):
        dlspeed.agreement({"A0": 2.0, "B1": 2.0}, {"A0": 2.0}, "here")


def test_liberty_capacitance_of_the_drawn_gate():
    found = dlspeed.liberty_caps("lib/wisp_rail__tt_025C_1v80.lib", GATE)
    assert set(found) == {"A0", "A1", "B0", "B1"}
    assert all(1.0 < value < 20.0 for value in found.values())
    with pytest.raises(StudyError):
        dlspeed.liberty_caps("nowhere.lib", GATE)


KIT = """* cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends sky130_fd_sc_hd__buf_1
.subckt dl_and2_x1 A0 A1 B0 B1 Y0 Y1 VGND VNB VPB VPWR
.ends dl_and2_x1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends sky130_fd_sc_hd__inv_1
"""


def test_kit_cells_from_the_run_alone(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(KIT)
    text = dlspeed.kit_cells(source, tmp_path / "kit.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__buf_1" in text and ".subckt sky130_fd_sc_hd__inv_1" in text
    assert "dl_and2_x1" not in text


@pytest.mark.parametrize("text", ["", KIT.replace(".ends sky130_fd_sc_hd__inv_1\n", ""), KIT.replace("inv_1", "inv_2")])
def test_missing_or_cut_kit_cell_fails(tmp_path, text):
    source = tmp_path / "cells.spice"
    if text:
        source.write_text(text)
    with pytest.raises(StudyError):
        dlspeed.kit_cells(source, tmp_path / "kit.spice")


def test_node_table_of_the_drawn_gate():
    found = [nodes.Node("n1", 0.5, {"h": 0.54, "Y1": 0.29}, 0.724, 0.285)]
    text = "\n".join(dlspeed.node_table(found))
    assert "extracted netlist" in text
    row = next(line for line in text.splitlines() if line.startswith("n1 "))
    assert row.split() == ["n1", "0.50", "0.83", "1.33", "h", "0.54", "0.724", "0.285"]


def test_ratio_of_extracted_to_schematic():
    schematic, drawn = figures("gated_one"), figures("gated_one")
    drawn.candidate = dlspeed.Candidate(GATE, "gated_one", Path("x.spice"), "extracted")
    for one, codeword, back in ((schematic, 200.0, 300.0), (drawn, 250.0, 450.0)):
        for corner in dlspeed.SPEED_CORNERS:
            one.speed[corner, "bench"].update({f"{GATE}_set_ps": codeword, f"{GATE}_return_ps": back})
    for order in ((schematic, drawn), (drawn, schematic)):
        rows = [line.split() for line in dlspeed.ratio_table(list(order), "gated_one") if line.startswith(("tt", "ss"))]
        assert rows == [[corner, "250", "200", "1.25", "450", "300", "1.50"] for corner in ("tt", "ss")]
    assert dlspeed.ratio_table([schematic], "gated_one") == []

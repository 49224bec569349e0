import pytest

from wisp_rail.cells import DRAWN, parts, pins
from wisp_rail.frame import distance, lvtn_floor
from wisp_rail.geometry import Box, Drawing
from wisp_rail.rules import rule

@pytest.mark.parametrize("name", sorted(DRAWN))
def test_lvtn_clear_of_the_ground_rail(name):
    drawing = DRAWN[name].draw()
    implants = drawing.on("lvtn")
    assert implants and min(box.y0 for box in implants) >= lvtn_floor() - 1e-9
    well = drawing.on("nwell")[0]
    n_gates = [gate for gate in drawing.overlaps("poly", "diff") if not well.contains(gate.cx, gate.cy)]
    assert n_gates and min(gate.y0 for gate in n_gates) >= lvtn_floor() + rule("lvtn.gate_enclosure") - 1e-9


def test_rows():
    rows = parts.rows()
    assert (rows.n_bottom, rows.n_licon, rows.n_top, rows.band, rows.p_bottom, rows.p_top) == (0.37, 0.41, 0.89, 1.08, 1.485, 2.075)
    assert rows.n_width == 0.52 and rows.p_width == 0.59
    assert rows.n_bottom == lvtn_floor() + rule("lvtn.gate_enclosure")
    assert rows.band - rows.n_top == pytest.approx(rule("licon.poly_to_diff"))
    assert rows.p_bottom - rows.band - rule("licon.size") == pytest.approx(rule("licon.poly_to_pdiff"))
    assert rows.n_licon - rows.n_bottom == pytest.approx(rule("licon.diff_enclosure"))
def test_track():
    assert [parts.track(k) for k in range(1, 7)] == [0.51, 0.85, 1.19, 1.53, 1.87, 2.21]


def test_gate_pad():
    drawing = Drawing()
    licon = parts.gate_pad(drawing, 1.0, 1.075)
    assert licon == Box(0.915, 1.075, 1.085, 1.245)
    assert drawing.on("poly") == [Box(0.865, 0.995, 1.135, 1.325)]


def test_upright_via_pad_is_taller_than_wide():
    # 0.23 by 0.29 um around the mcon, then taller to the met1 area
    drawing = Drawing()
    pad = parts.upright_via(drawing, 1.0, 0.85)
    assert (pad.width, pad.height) == (0.23, 0.37)
    assert pad.width * pad.height >= rule("met1.area")
    assert len(drawing.on("mcon")) == 1


@pytest.mark.parametrize("xs", [(0.5, 2.0), (2.0, 0.5), (1.2, 0.5, 2.0)])
def test_met1_wire_spans_every_via(xs):
    drawing = Drawing()
    wire = parts.met1_wire(drawing, 1.53, xs)
    assert len(drawing.on("mcon")) == len(xs)
    assert wire.x0 == min(xs) - 0.115 and wire.x1 == max(xs) + 0.115
    assert wire.height == rule("met1.width")


def test_rail_contacts_reach_the_rails():
    drawing = Drawing()
    ground = parts.ground_contact(drawing, 0.5, 0.445)
    supply = parts.supply_contact(drawing, 0.5, 1.865)
    assert ground == Box(0.335, -0.085, 0.665, 0.445)
    assert supply == Box(0.335, 1.865, 0.665, 2.805)


def test_gate_pin_reaches_the_track():
    drawing = Drawing()
    licon = Box(1.0, 1.075, 1.17, 1.245)
    pin = pins.gate_pin(drawing, licon, 4, 1.19)
    assert pin == Box(0.92, 1.075, 1.25, 1.275)
    assert pins.signal(drawing, "A", pin, 4) == (1.15, 1.19)


def test_flat_via_pad_lies_along_the_track():
    drawing = Drawing()
    pad = parts.flat_via(drawing, 1.0, 0.85)
    assert (pad.width, pad.height) == (0.37, 0.23)
    assert pad.width * pad.height >= rule("met1.area")


def test_via_step_keeps_met1_space_across_tracks():
    step = parts.via_step()
    assert step == 0.46
    drawing = Drawing()
    first, second = parts.flat_via(drawing, 0.0, 0.85), parts.flat_via(drawing, step, 1.19)
    assert distance(first, second) >= rule("met1.space") - 1e-9
    closer = parts.flat_via(Drawing(), step - 0.005, 1.19)
    assert distance(first, closer) < rule("met1.space")


def test_flat_met1_wire():
    drawing = Drawing()
    wire = parts.met1_wire(drawing, 1.53, (2.0, 0.5), upright=False)
    assert (wire.x0, wire.x1) == (0.315, 2.185)
    assert all(box.height in (0.14, 0.23) for box in drawing.on("met1"))

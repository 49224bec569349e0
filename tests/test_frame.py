import pytest

from wisp_rail import frame
from wisp_rail.rules import rule


def boxes(drawing, layer):
    return sorted(tuple(round(value, 3) for value in (b.x0, b.y0, b.x1, b.y1)) for b in drawing.on(layer))


def test_rails_wells_implants():
    drawing = frame.frame(3)
    right = 1.38
    assert boxes(drawing, "met1") == [(0, -0.24, right, 0.24), (0, 2.48, right, 2.96)]
    assert boxes(drawing, "li1") == [(0, -0.085, right, 0.085), (0, 2.635, right, 2.805)]
    assert boxes(drawing, "nwell") == [(-0.19, 1.305, 1.57, 2.91)]
    assert boxes(drawing, "nsdm") == [(0, -0.19, right, 1.015)]
    assert boxes(drawing, "psdm") == [(0, 1.355, right, 2.91)]
    assert boxes(drawing, "boundary") == [(0, 0, right, 2.72)]
    assert boxes(drawing, "hvtp") == [(0, 2.34, right, 2.72)]
    assert not drawing.on("met3")


def test_rail_mcons_every_column():
    drawing = frame.frame(4)
    centres = sorted({(round(b.cx, 3), round(b.cy, 3)) for b in drawing.on("mcon")})
    assert centres == sorted((round(0.23 + 0.46 * i, 3), y) for i in range(4) for y in (0.0, 2.72))


def test_vddl_track():
    drawing = frame.frame(2, vddl=True)
    assert boxes(drawing, "met3") == [(0, 0.82, 0.92, 1.22)]
    assert any(label.text == "VDDL" for label in drawing.labels)


def test_pin_grid():
    points = frame.pin_points(2)
    assert (0.23, 0.51) in points and (0.69, 2.21) in points
    assert all(round((x - 0.23) / 0.46, 6).is_integer() and round((y - 0.17) / 0.34, 6).is_integer() for x, y in points)


@pytest.mark.parametrize("columns", [0, -1, 2.5])
def test_columns_refused(columns):
    with pytest.raises(ValueError):
        frame.frame(columns)


def test_keepout_covers_kit_neighbours():
    keepout = frame.gate_keepout()
    assert keepout >= rule("hvtp.4")
    for name in ("lvtn.3a", "lvtn.3b", "lvtn.9"):
        assert keepout + frame.KIT_GATE_MARGIN >= rule(name)


def slice_with_gate(x0, y0=0.4, y1=0.9):
    drawing = frame.frame(4)
    drawing.rect("diff", x0 - 0.3, y0, x0 + 0.45, y1)
    drawing.rect("poly", x0, y0 - 0.13, x0 + 0.15, y1 + 0.13)
    return drawing


def test_gate_at_keepout_accepted():
    frame.check(slice_with_gate(frame.gate_keepout()), 4)
    frame.check(slice_with_gate(1.84 - 0.15 - frame.gate_keepout()), 4)


@pytest.mark.parametrize("x0", [0.355, 1.84 - 0.15 - 0.355])
def test_gate_past_keepout_refused(x0):
    with pytest.raises(frame.FrameError, match="keep-out"):
        frame.check(slice_with_gate(x0), 4)


def test_pfet_gate_under_strip():
    frame.check(slice_with_gate(0.8, 1.5, frame.p_ceiling()), 4)
    with pytest.raises(frame.FrameError, match="hvtp"):
        frame.check(slice_with_gate(0.8, 1.5, frame.p_ceiling() + 0.005), 4)


def slice_with_lvt_gate(lvtn_y0, gate_y0):
    drawing = slice_with_gate(0.8, gate_y0, gate_y0 + 0.52)
    drawing.rect("lvtn", 0, lvtn_y0, 1.84, gate_y0 + 0.7)
    return drawing


def test_lvtn_floor_from_the_rule_table():
    assert frame.lvtn_floor() == rule("lvtn.space") / 2 == 0.19
    assert frame.lvt_gate_floor() == 0.37


def test_lvtn_and_gate_at_floor_accepted():
    frame.check(slice_with_lvt_gate(0.19, 0.37), 4)


def test_lvtn_under_floor_refused():
    with pytest.raises(frame.FrameError, match="LVTN"):
        frame.check(slice_with_lvt_gate(0.185, 0.37), 4)


def test_lvt_gate_under_floor_refused():
    with pytest.raises(frame.FrameError, match="lvt gate"):
        frame.check(slice_with_lvt_gate(0.19, 0.365), 4)


def test_nfet_gate_without_lvtn_under_floor_refused():
    with pytest.raises(frame.FrameError, match="lvt gate"):
        frame.check(slice_with_gate(0.8, 0.365, 0.9), 4)


def test_slice_without_gate_refused():
    with pytest.raises(frame.FrameError):
        frame.check(frame.frame(2), 2)


def test_kit_gate_margin_read_from_kit():
    """Least distance from any kit cell's side to its gates, as frame.KIT_GATE_MARGIN states."""
    import gdstk

    from wisp_rail import kit
    from wisp_rail.rules import LAYERS

    path = kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    library = gdstk.read_gds(str(path))
    least = None
    for cell in library.cells:
        if not cell.name.startswith("sky130_fd_sc_hd__"):
            continue
        flat = cell.copy(cell.name + "_flat").flatten()
        boundary = [p for p in flat.polygons if (p.layer, p.datatype) == (236, 0)]
        poly = [p for p in flat.polygons if (p.layer, p.datatype) == LAYERS["poly"]]
        diff = [p for p in flat.polygons if (p.layer, p.datatype) == LAYERS["diff"]]
        if not boundary or not poly or not diff:
            continue
        (left, _), (right, _) = boundary[0].bounding_box()
        for gate in gdstk.boolean(poly, diff, "and"):
            (x0, _), (x1, _) = gate.bounding_box()
            near = round(min(x0 - left, right - x1), 3)
            least = near if least is None else min(least, near)
    assert least == frame.KIT_GATE_MARGIN


def slice_with_pin(wire_y0):
    drawing = slice_with_gate(frame.gate_keepout())
    drawing.rect("li1.pin", 1.065, 1.105, 1.235, 1.275)
    drawing.rect("met1", 0.3, wire_y0, 1.6, wire_y0 + 0.14)
    return drawing


def test_pin_access_at_met1_space():
    # the router's pad reaches 1.305 at track 1.19
    drawing = slice_with_pin(1.445)
    assert frame.access_points(drawing, drawing.on("li1.pin")[0], 4) == [(1.15, 1.19)]
    frame.check(drawing, 4)


def test_pin_access_past_met1_space_refused():
    drawing = slice_with_pin(1.44)
    assert frame.access_points(drawing, drawing.on("li1.pin")[0], 4) == []
    with pytest.raises(frame.FrameError):
        frame.check(drawing, 4)


def test_pin_access_needs_room_for_the_cut():
    drawing = slice_with_gate(frame.gate_keepout())
    drawing.rect("li1.pin", 1.07, 1.105, 1.235, 1.275)
    with pytest.raises(frame.FrameError):
        frame.check(drawing, 4)


def test_router_pads_both_ways():
    wide, tall = frame.router_pads()
    assert (wide.width, wide.height) == (0.29, 0.23)
    assert (tall.width, tall.height) == (0.23, 0.29)

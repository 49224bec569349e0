import importlib

import pytest

from wisp_rail.cells import direct
from wisp_rail.cells.parts import rows
from wisp_rail.geometry import Drawing
from wisp_rail.rules import rule


def test_gates_from_gaps():
    assert direct.gates([None] * 3, 0.62, [0.5, 0.68]) == [0.62, 1.12, 1.8]
    with pytest.raises(ValueError):
        direct.gates([None] * 3, 0.62, [0.5])


def two_devices(first, second, gap):
    cols = [direct.Column("A", n=direct.Device("x", "m", first)), direct.Column("B", n=direct.Device("m", "y", second))]
    ends = {("n", 0, "left"): 0.215, ("n", 1, "right"): 0.215}
    drawing = Drawing()
    direct.diffusion(drawing, cols, [1.0, 1.0 + gap], ends, rows())
    return drawing


@pytest.mark.parametrize("first, second", [(0.52, 0.42), (0.42, 0.52)])
def test_wider_device_stops_short_of_the_narrower_gate(first, second):
    drawing = two_devices(first, second, 0.5)
    gates = drawing.overlaps("poly", "diff")
    assert sorted(round(gate.height, 3) for gate in gates) == sorted([first, second])
    narrow_gate = min(gates, key=lambda gate: gate.height)
    for box in drawing.on("diff"):
        if box.y1 > narrow_gate.y1 + 1e-9:
            assert box.x0 >= narrow_gate.x1 + rule("poly.diff_space") - 1e-9 or box.x1 <= narrow_gate.x0 - rule("poly.diff_space") + 1e-9


def test_equal_devices_share_their_region():
    drawing = two_devices(0.52, 0.52, 0.5)
    assert len(drawing.overlaps("poly", "diff")) == 2
    xs = sorted({(box.x0, box.x1) for box in drawing.on("diff")})
    assert xs[0][1] >= xs[1][0]


def test_break_needs_its_end_contacts():
    cols = [direct.Column("A", n=direct.Device("x", "m", 0.52)), direct.Column("B", n=direct.Device("k", "y", 0.52))]
    with pytest.raises(KeyError):
        direct.diffusion(Drawing(), cols, [1.0, 2.0], {("n", 0, "left"): 0.215, ("n", 1, "right"): 0.215}, rows())


def test_an_end_breaks_a_shared_region():
    # the same net on both sides, but each side given an end with no reach beyond it
    cols = [direct.Column("A", n=direct.Device("x", "m", 0.52)), direct.Column("B", n=direct.Device("m", "y", 0.52))]
    stub = 0.075 + rule("poly.sd_extension")
    ends = {("n", 0, "left"): 0.215, ("n", 1, "right"): 0.215, ("n", 0, "right"): stub, ("n", 1, "left"): stub}
    drawing = Drawing()
    direct.diffusion(drawing, cols, [1.0, 2.0], ends, rows(), reach={("n", 0, "right"): 0.0, ("n", 1, "left"): 0.0})
    right_of_a = max(box.x1 for box in drawing.on("diff") if box.x0 < 1.0)
    left_of_b = min(box.x0 for box in drawing.on("diff") if box.x1 > 2.0)
    assert right_of_a == pytest.approx(1.0 + stub)
    assert left_of_b == pytest.approx(2.0 - stub)


@pytest.mark.parametrize("name", ["dl_and2_x1", "dl_xor2_x1"])
def test_p0b_is_a_neck_between_two_stubs(name):
    # stack 0's B0 and A1 p gates, the 8th and 9th p gates from the left, with the two A columns between
    drawing = importlib.import_module(f"wisp_rail.cells.{name}").draw()
    band = rows().band
    gates = sorted((gate for gate in drawing.overlaps("poly", "diff") if gate.y0 > band), key=lambda gate: gate.x0)
    assert len(gates) == 12
    left, right = gates[7], gates[8]
    assert right.x0 - left.x1 > 2.0

    def height(x):
        spans = sorted((box.y0, box.y1) for box in drawing.on("diff") if box.y0 > band and box.x0 <= x <= box.x1)
        covered, top = 0.0, None
        for y0, y1 in spans:
            start = y0 if top is None else max(y0, top)
            covered += max(0.0, y1 - start)
            top = y1 if top is None else max(top, y1)
        return covered

    extension = rule("poly.sd_extension")
    assert height(left.x1 + extension / 2) == pytest.approx(direct.STACK)
    assert height(right.x0 - extension / 2) == pytest.approx(direct.STACK)
    for share in (0.1, 0.5, 0.9):
        x = left.x1 + extension + 0.01 + share * (right.x0 - left.x1 - 2 * extension - 0.02)
        assert height(x) == pytest.approx(rule("diff.width"))

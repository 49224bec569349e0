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

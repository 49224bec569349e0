import pytest

from wisp_rail.geometry import Box
from wisp_rail.pcells import MODELS, PCellError, Region, ViaError, fet, via
from wisp_rail.rules import rule


def inside(inner, outer, margin=0.0):
    return (inner.x0 >= outer.x0 + margin - 1e-9 and inner.y0 >= outer.y0 + margin - 1e-9
            and inner.x1 <= outer.x1 - margin + 1e-9 and inner.y1 <= outer.y1 - margin + 1e-9)


# licons per region: (w - 2 x 0.04 - 0.17) / 0.34 + 1; on the gate bar: (bar - 2 x 0.08 - 0.17) / 0.34 + 1,
# where the bar spans the fingers and the 0.28 um contacted regions between them
@pytest.mark.parametrize("kind, w, fingers, gate_contact, licons_per_region, gate_licons", [
    ("n", 0.42, 1, None, 1, 0),
    ("n", 0.65, 3, "top", 2, 3),
    ("p", 1.0, 2, "bottom", 3, 1),
    ("p", 2.0, 4, "top", 6, 4),
])
def test_counts(kind, w, fingers, gate_contact, licons_per_region, gate_licons):
    device = fet(kind, w, fingers, gate_contact=gate_contact)
    assert device.model == MODELS[kind]
    assert len(device.gates) == fingers
    assert len(device.licons) == fingers + 1
    assert all(len(column) == licons_per_region for column in device.licons)
    assert len(device.gate_licons) == gate_licons
    assert len(device.drawing.on("licon")) == (fingers + 1) * licons_per_region + gate_licons
    assert len(device.drawing.overlaps("poly", "diff")) == fingers


def test_gates_are_w_by_l():
    device = fet("n", 0.65, 3)
    for gate in device.drawing.overlaps("poly", "diff"):
        assert gate.width == pytest.approx(0.15) and gate.height == pytest.approx(0.65)


def test_licons_keep_the_rules():
    device = fet("p", 1.0, 3, gate_contact="top")
    for column in device.licons:
        for licon in column:
            assert inside(licon, device.diffusion, rule("licon.diff_enclosure"))
            for gate in device.gates:
                assert licon.x1 <= gate.x0 - rule("licon.gate_space") + 1e-9 or licon.x0 >= gate.x1 + rule("licon.gate_space") - 1e-9
    for licon in device.gate_licons:
        assert licon.y0 - device.diffusion.y1 >= rule("licon.poly_to_pdiff") - 1e-9


def test_bare_region_is_poly_spacing():
    device = fet("n", 0.42, 2, regions=[Region(), Region([]), Region()])
    assert device.gates[1].x0 - device.gates[0].x1 == pytest.approx(rule("poly.space"))
    assert [len(column) for column in device.licons] == [1, 0, 1]


@pytest.mark.parametrize("arguments, message", [
    (dict(kind="n", w=0.415), "under 0.42"),
    (dict(kind="p", w=0.415), "under 0.42"),
    (dict(kind="n", w=0.42, l=0.18), "L 0.18"),
    (dict(kind="n", w=0.42, l=0.145), "L 0.145"),
    (dict(kind="nokit_nfet", w=0.42), "unknown device"),
    (dict(kind="sky130_fd_pr__nfet_01v8", w=0.42), "unknown device"),
    (dict(kind="n", w=0.4225), "grid"),
    (dict(kind="n", w=0.42, fingers=0), "fingers"),
    (dict(kind="n", w=0.42, strap="met2"), "strap"),
    (dict(kind="n", w=0.42, gate_contact="left"), "gate contact"),
    (dict(kind="n", w=0.42, fingers=2, regions=[Region()]), "regions"),
    (dict(kind="n", w=0.42, fingers=1, regions=[Region(length=0.2), Region()]), "under"),
])
def test_limits_refused(arguments, message):
    with pytest.raises(PCellError, match=message):
        fet(**arguments)


def test_least_width_drawn():
    assert fet("n", 0.42).diffusion.height == pytest.approx(0.42)


@pytest.mark.parametrize("top, cuts", [("met1", ["mcon"]), ("met2", ["mcon", "via"]), ("met3", ["mcon", "via", "via2"])])
def test_via_stack(top, cuts):
    box = Box(0, 0, 0.17, 0.6)
    stack = via("li1", top, box)
    assert [layer for layer in ("mcon", "via", "via2") if stack.on(layer)] == cuts
    enclosure = {"mcon": ("met1", "met1.mcon_enclosure"), "via": ("met2", "met2.via_enclosure"), "via2": ("met3", "met3.via2_enclosure")}
    for cut in cuts:
        metal, name = enclosure[cut]
        for one in stack.on(cut):
            assert any(inside(one, pad, rule(name)) for pad in stack.on(metal))
    for metal in ("met1", "met2", "met3")[:len(cuts)]:
        for pad in stack.on(metal):
            assert pad.width * pad.height >= rule(f"{metal}.area") - 1e-9


def test_via_refuses_downward_and_unknown():
    with pytest.raises(ViaError):
        via("met3", "li1", Box(0, 0, 1, 1))
    with pytest.raises(ViaError):
        via("li1", "met9", Box(0, 0, 1, 1))
    with pytest.raises(ViaError, match="holds no"):
        via("met1", "met2", Box(0, 0, 0.2, 0.2))

import itertools
import re
from pathlib import Path

import pytest

from wisp_rail import frame, library
from wisp_rail.cells import DRAWN, pins
from wisp_rail.geometry import Box, Drawing
from wisp_rail.rules import rule

ROOT = Path(__file__).resolve().parent.parent


def schematic_devices(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return [line.split() for line in text.splitlines() if re.match(r"X", line)]


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_pins_on_grid_and_in_order(name):
    module, cell = DRAWN[name], library.CELLS[name]
    drawing = module.draw()
    on_pin = lambda label: any(box.contains(label.x, label.y) for box in drawing.on("li1.pin"))
    labels = {label.text: label for label in drawing.labels if label.layer == "li1.label" and on_pin(label)}
    assert sorted(labels) == sorted(cell.inputs + cell.outputs)
    for label in labels.values():
        assert (label.x, label.y) in frame.pin_points(module.COLUMNS)

    # internal nodes are named for the benches, never as pins
    inner = {label.text for label in drawing.labels if label.layer == "li1.label" and not on_pin(label)}
    assert not inner & set(cell.ports)
    header = next(line for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert tuple(header.split()[2:]) == cell.ports


def test_c2_x1_counts():
    devices = schematic_devices("c2_x1")
    assert len(devices) == 12
    assert sum("nfet_01v8_lvt" in line[5] for line in devices) == 6
    assert sum(line[5] == "sky130_fd_pr__pfet_01v8" for line in devices) == 6
    drawing = DRAWN["c2_x1"].draw()
    assert len(drawing.overlaps("poly", "diff")) == 12


@pytest.mark.parametrize("name", ["dl_and2_x1", "dl_xor2_x1"])
def test_direct_logic_counts(name):
    devices = schematic_devices(name)
    assert len(devices) == 26
    assert sum(line[5] == "sky130_fd_pr__nfet_01v8_lvt" for line in devices) == 14
    assert sum(line[5] == "sky130_fd_pr__pfet_01v8" for line in devices) == 12
    assert len(DRAWN[name].draw().overlaps("poly", "diff")) == 26


@pytest.mark.parametrize("name", ["dl_and2_x1", "dl_xor2_x1", "iso_spc_x1"])
def test_gate_widths(name):
    """Each drawn gate is L 0.15 um, and its W and kind match one schematic device, one for one."""
    widths = {"n": [], "p": []}
    for line in schematic_devices(name):
        fields = dict(item.split("=") for item in line[6:])
        assert float(fields["l"]) == 0.15
        widths["n" if "nfet" in line[5] else "p"].append(float(fields["w"]))
    drawing = DRAWN[name].draw()
    well = drawing.on("nwell")[0]
    drawn = {"n": [], "p": []}
    for gate in drawing.overlaps("poly", "diff"):
        assert gate.width == pytest.approx(0.15)
        drawn["p" if well.contains(gate.cx, gate.cy) else "n"].append(gate.height)
    for kind in widths:
        assert sorted(drawn[kind]) == pytest.approx(sorted(widths[kind]))


def test_iso_spc_x1_counts():
    devices = schematic_devices("iso_spc_x1")
    assert len(devices) == 18
    assert sum(line[5] == "sky130_fd_pr__nfet_01v8_lvt" for line in devices) == 9
    assert sum(line[5] == "sky130_fd_pr__pfet_01v8" for line in devices) == 9
    assert len(DRAWN["iso_spc_x1"].draw().overlaps("poly", "diff")) == 18


def test_and_and_xor_differ_only_in_set_drains():
    """The two cells share every device and differ in the routing of their set drains."""
    first, second = (DRAWN[name].draw() for name in ("dl_and2_x1", "dl_xor2_x1"))
    for layer in ("diff", "poly", "licon"):
        assert sorted(first.on(layer), key=str) == sorted(second.on(layer), key=str)
    assert sorted(first.on("met1"), key=str) != sorted(second.on("met1"), key=str)


def test_pin_off_grid_refused():
    drawing = Drawing()
    with pytest.raises(pins.PinError):
        pins.signal(drawing, "A", Box(0.24, 0.52, 0.41, 0.6), 2)
    with pytest.raises(pins.PinError):
        pins.signal(drawing, "A", Box(0.05, 0.0, 0.225, 0.505), 2)
    assert pins.signal(drawing, "A", Box(0.23, 0.51, 0.40, 0.68), 2) == (0.23, 0.51)


def test_aligned():
    assert pins.aligned(2.32, 0.085, 8) == 2.445
    assert pins.aligned(2.445, 0.085, 8) == 2.445
    assert pins.aligned(2.45, 0.085, 8) == 2.45
    assert pins.aligned(2.62, 0.085, 8) == 2.905
    with pytest.raises(pins.PinError):
        pins.aligned(5.0, 0.085, 8)


@pytest.mark.parametrize("box, point", [
    (Box(0.2, 0.45, 0.75, 0.6), (0.69, 0.51)),
    (Box(0.17, 0.45, 0.72, 0.6), (0.23, 0.51)),
    (Box(0.2, 0.48, 0.3, 0.89), (0.23, 0.85)),
    (Box(0.2, 0.47, 0.3, 0.88), (0.23, 0.51)),
])
def test_label_at_nearest_grid_point(box, point):
    assert pins.signal(Drawing(), "A", box, 2) == point


def iso_access():
    """Each pin of iso_spc_x1 with its pin grid points, from the boxes that hold its label."""
    module = DRAWN["iso_spc_x1"]
    drawing = module.draw()
    found = {}
    for label in drawing.labels:
        if label.layer == "li1.label":
            boxes = [box for box in drawing.on("li1.pin") if box.contains(label.x, label.y)]
            found[label.text] = {point for box in boxes for point in frame.access_points(drawing, box, module.COLUMNS)}
    return drawing, found


def test_iso_spc_x1_pins_offer_several_points():
    _, found = iso_access()
    assert sorted(found) == ["A0", "A1", "ISO", "Y0", "Y1"]
    assert all(len(points) >= 2 for points in found.values())


def test_iso_spc_x1_pins_keep_apart():
    """No two pins offer points in neighbouring columns at neighbouring heights, where their via stacks meet."""
    _, found = iso_access()
    for first, second in itertools.combinations(sorted(found), 2):
        for (x0, y0), (x1, y1) in itertools.product(found[first], found[second]):
            assert abs(x0 - x1) > frame.PIN_PITCH_X + 1e-6 or abs(y0 - y1) > frame.PIN_PITCH_Y + 1e-6, (first, second)


def test_iso_spc_x1_via_stacks_land():
    """At two points of each pin, a router's met1 to met2 via also clears the slice's met1."""
    drawing, found = iso_access()
    along = rule("via.size") / 2 + rule("met1.via_enclosure_one_way")
    across = rule("via.size") / 2 + rule("met1.via_enclosure")
    stacks = [Box(-along, -across, along, across), Box(-across, -along, across, along)]
    for name, points in found.items():
        landed = [(x, y) for x, y in points
                  if any(all(frame.distance(stack.moved(x, y), wire) >= rule("met1.space") - 1e-9 for wire in drawing.on("met1"))
                         for stack in stacks)]
        assert len(landed) >= 2, name

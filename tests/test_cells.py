import re
from pathlib import Path

import pytest

from wisp_rail import frame, library
from wisp_rail.cells import DRAWN, pins
from wisp_rail.geometry import Box, Drawing

ROOT = Path(__file__).resolve().parent.parent


def schematic_devices(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    return [line.split() for line in text.splitlines() if re.match(r"X", line)]


@pytest.mark.parametrize("name", sorted(DRAWN))
def test_pins_on_grid_and_in_order(name):
    module, cell = DRAWN[name], library.CELLS[name]
    drawing = module.draw()
    labels = {label.text: label for label in drawing.labels if label.layer == "li1.label"}
    assert sorted(labels) == sorted(cell.inputs + cell.outputs)
    for label in labels.values():
        assert (label.x, label.y) in frame.pin_points(module.COLUMNS)
        assert any(box.contains(label.x, label.y) for box in drawing.on("li1.pin"))
    header = next(line for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines() if line.startswith(".subckt"))
    assert tuple(header.split()[2:]) == cell.ports


def test_c2_x1_counts():
    devices = schematic_devices("c2_x1")
    assert len(devices) == 12
    assert sum("nfet_01v8_lvt" in line[5] for line in devices) == 6
    assert sum(line[5] == "sky130_fd_pr__pfet_01v8" for line in devices) == 6
    drawing = DRAWN["c2_x1"].draw()
    assert len(drawing.overlaps("poly", "diff")) == 12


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

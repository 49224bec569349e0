"""Via stacks from li1 up to met1, met2 and met3."""

import math

from ..geometry import Box, Drawing
from ..rules import GRID, METALS, rule, snap

# cut between a metal and the one above, with the enclosures that the two metals need
STEPS = {
    ("li1", "met1"): ("mcon", "mcon.size", "mcon.space", (None, None), ("met1.mcon_enclosure", "met1.mcon_enclosure_one_way")),
    ("met1", "met2"): ("via", "via.size", "via.space", ("met1.via_enclosure", "met1.via_enclosure_one_way"),
                       ("met2.via_enclosure", "met2.via_enclosure_one_way")),
    ("met2", "met3"): ("via2", "via2.size", "via2.space", ("met2.via2_enclosure", "met2.via2_enclosure_one_way"),
                       ("met3.via2_enclosure", "met3.via2_enclosure")),
}
AREAS = {"li1": "li1.area", "met1": "met1.area", "met2": "met2.area", "met3": "met3.area"}
WIDTHS = {"li1": "li1.width", "met1": "met1.width", "met2": "met2.width", "met3": "met3.width"}


class ViaError(ValueError):
    pass


def _value(name):
    return rule(name) if name else 0.0


def _cuts(box, size, space, margin):
    """Cut centres along the longer side of box, each margin inside it."""
    along_x = box.width >= box.height
    length = (box.width if along_x else box.height) - 2 * margin
    count = max(1, int((length - size) / (size + space) + 1e-9) + 1)
    pitch = snap(size + space)
    start = snap((box.x0 + box.x1) / 2 - (count - 1) * pitch / 2) if along_x else snap((box.y0 + box.y1) / 2 - (count - 1) * pitch / 2)
    return [(snap(start + i * pitch), box.cy) if along_x else (box.cx, snap(start + i * pitch)) for i in range(count)], along_x


def _extent(cuts, size, around, along, along_x):
    x0 = min(x for x, _ in cuts) - size / 2
    x1 = max(x for x, _ in cuts) + size / 2
    y0 = min(y for _, y in cuts) - size / 2
    y1 = max(y for _, y in cuts) + size / 2
    dx, dy = (along, around) if along_x else (around, along)
    return Box(snap(x0 - dx), snap(y0 - dy), snap(x1 + dx), snap(y1 + dy))


def _union(a, b):
    return b if a is None else Box(min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))


def _fit(pad, metal, along_x):
    """Grow a pad to its metal's least width and area."""
    width = rule(WIDTHS[metal])
    if pad.width < width - 1e-9:
        pad = pad.grown(snap(math.ceil((width - pad.width) / 2 / GRID) * GRID), 0)
    if pad.height < width - 1e-9:
        pad = pad.grown(0, snap(math.ceil((width - pad.height) / 2 / GRID) * GRID))
    least = rule(AREAS[metal])
    if pad.width * pad.height < least - 1e-9:
        short, long = (pad.height, pad.width) if along_x else (pad.width, pad.height)
        grow = snap(math.ceil((least / short - long) / 2 / GRID) * GRID)
        pad = pad.grown(grow, 0) if along_x else pad.grown(0, grow)
    return pad


def via(bottom, top, box):
    """Cuts and landing pads from bottom to top inside box, which lies on the bottom metal."""
    if bottom not in METALS or top not in METALS or METALS.index(top) <= METALS.index(bottom):
        raise ViaError(f"no via from {bottom} up to {top}: the stack runs {' > '.join(METALS)}")
    drawing = Drawing()
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    pads = {}
    along_x = box.width >= box.height
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, (below, below_one), (above, above_one) = STEPS[lower, upper]
        size, space = rule(size), rule(space)
        margin, reach = _value(below), max(_value(below_one), _value(below))
        if min(box.width, box.height) < size + 2 * margin - 1e-9:
            raise ViaError(f"a {lower} box {box.width} by {box.height} um holds no {cut} ({size} um with {margin} um around)")
        cuts, along_x = _cuts(box, size, space, reach)
        for x, y in cuts:
            drawing.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if lower != bottom:
            pads[lower] = _union(pads.get(lower), _extent(cuts, size, margin, reach, along_x))
        pads[upper] = _extent(cuts, size, _value(above), max(_value(above_one), _value(above)), along_x)
        box = pads[upper]
        nxt = levels.index(upper) + 1
        if nxt < len(levels):
            _, size2, _, (below2, below2_one), _ = STEPS[upper, levels[nxt]]
            need = rule(size2) + 2 * _value(below2)
            if min(box.width, box.height) < need - 1e-9:
                grow = snap(math.ceil((need - min(box.width, box.height)) / 2 / GRID) * GRID)
                box = box.grown(grow, 0) if box.width < box.height else box.grown(0, grow)
            if max(box.width, box.height) < rule(size2) + 2 * _value(below2_one) - 1e-9:
                grow = snap(math.ceil((rule(size2) + 2 * _value(below2_one) - max(box.width, box.height)) / 2 / GRID) * GRID)
                box = box.grown(grow, 0) if box.width >= box.height else box.grown(0, grow)
            pads[upper] = box
    for metal, pad in pads.items():
        drawing.box(metal, _fit(pad, metal, along_x))
    return drawing


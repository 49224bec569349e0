"""The slice frame: the numbers that let slices abut each other and the kit's unithd cells."""

import math

from .geometry import Box, Drawing
from .rules import rule, snap

HEIGHT = 2.72
COLUMN = 0.46
SITE = "unithd"

RAIL_WIDTH = 0.48
LI1_RAIL_WIDTH = 0.17
RAIL_MCON_PITCH = 0.46

NWELL_Y = (1.305, 2.91)
NWELL_OVERHANG = 0.19
NSDM_Y = (-0.19, 1.015)
PSDM_Y = (1.355, 2.91)

PIN_X0, PIN_PITCH_X = 0.23, 0.46
PIN_Y0, PIN_PITCH_Y = 0.17, 0.34

VDDL_WIDTH = 0.40
VDDL_Y = 1.02
VDDL_FLIPPED_Y = 1.70

HVTP_DEPTH = 0.38


def lvtn_floor():
    """Lowest point of a slice's LVTN.

    Rows that share a ground rail meet at y = 0, so LVTN kept half a space above it keeps
    lvtn.2 to any LVTN in the flipped row, whatever cells stand there.
    """
    return snap(rule("lvtn.space") / 2)


def lvt_gate_floor():
    return snap(lvtn_floor() + rule("lvtn.gate_enclosure"))


def width(columns):
    return snap(columns * COLUMN)


def pin_points(columns):
    """Points of the li1 pin grid inside a slice."""
    xs = [snap(PIN_X0 + PIN_PITCH_X * i) for i in range(columns)]
    ys = [snap(PIN_Y0 + PIN_PITCH_Y * j) for j in range(1, 7)]
    return [(x, y) for x in xs for y in ys]


# least distance from a sky130_fd_sc_hd cell's side to any of its gates, read from the kit's layouts
KIT_GATE_MARGIN = 0.395


def gate_keepout():
    """Least distance from a slice's side to any of its gates.

    The kit's HVTP reaches its own side (hvtp.4); its FETs lie KIT_GATE_MARGIN inside it, so the
    device rules lvtn.3a, lvtn.3b and lvtn.9 add that margin to this one.
    """
    keepout = max(rule("hvtp.4"), rule("lvtn.3a"))
    for name in ("lvtn.3a", "lvtn.3b", "lvtn.9"):
        keepout = max(keepout, snap(rule(name) - KIT_GATE_MARGIN))
    return keepout


class FrameError(ValueError):
    pass


def router_pads():
    """The met1 landing of a router's li1 to met1 via, about its centre, both ways round."""
    half = rule("mcon.size") / 2
    near, far = half + rule("met1.mcon_enclosure"), half + rule("met1.mcon_enclosure_one_way")
    return [Box(-far, -near, far, near), Box(-near, -far, near, far)]


def distance(a, b):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


def access_points(drawing, pin, columns):
    """Pin grid points of a li1 pin where a router's via lands clear of the slice's own met1."""
    half, space = rule("mcon.size") / 2, rule("met1.space")
    metal = drawing.on("met1")
    points = []
    for x, y in pin_points(columns):
        cut = Box(x - half, y - half, x + half, y + half)
        if not (pin.x0 <= cut.x0 + 1e-9 and cut.x1 <= pin.x1 + 1e-9 and pin.y0 <= cut.y0 + 1e-9 and cut.y1 <= pin.y1 + 1e-9):
            continue
        for pad in router_pads():
            pad = pad.moved(x, y)
            if all(distance(pad, wire) >= space - 1e-9 for wire in metal):
                points.append((x, y))
                break
    return points


def check(drawing, columns):
    """Refuse a slice whose gates come too near a side, whose pFET gates reach the hvtp strip,
    whose LVTN or lvt gates come too near the ground rail, or whose li1 pins give a router no
    via on the pin grid."""
    right, keepout = width(columns), gate_keepout()
    gates = drawing.overlaps("poly", "diff")
    wells = drawing.on("nwell")
    pfet_gates = [box for box in gates if any(well.contains(box.cx, box.cy) for well in wells)]
    if not gates:
        raise FrameError("the slice has no gate")
    for box in gates:
        near = min(box.x0, right - box.x1)
        if near < keepout - 1e-9:
            raise FrameError(f"a gate at ({box.x0}, {box.y0}) lies {near:.3f} um from the side, under the {keepout} um keep-out (hvtp.4, lvtn.3a, lvtn.3b, lvtn.9)")
    for box in pfet_gates:
        if box.y1 > p_ceiling() + 1e-9:
            raise FrameError(f"a pFET gate at ({box.x0}, {box.y0}) reaches {box.y1} um, over {p_ceiling()} um (hvtp.4, the layer's {rule('hvtp.gate_space')} um)")
    for box in drawing.on("lvtn"):
        if box.y0 < lvtn_floor() - 1e-9:
            raise FrameError(f"LVTN at ({box.x0}, {box.y0}) lies under {lvtn_floor()} um, half of lvtn.2 above the ground rail")

    # every nFET of a slice is an lvt one
    for box in gates:
        if box not in pfet_gates and box.y0 < lvt_gate_floor() - 1e-9:
            raise FrameError(f"an lvt gate at ({box.x0}, {box.y0}) lies under {lvt_gate_floor()} um "
                             f"(LVTN floor {lvtn_floor()} um plus lvtn.4b)")
    for pin in drawing.on("li1.pin"):
        if not access_points(drawing, pin, columns):
            raise FrameError(f"the pin at ({pin.x0}, {pin.y0}; {pin.x1}, {pin.y1}) has no pin grid point where an mcon fits "
                             f"and its met1 landing keeps {rule('met1.space')} um from the slice's met1 (met1.2)")
    return drawing


def p_ceiling():
    """Highest point of a pFET gate under the hvtp strip."""
    return snap(HEIGHT - HVTP_DEPTH - rule("hvtp.gate_space"))


def diff_keepout():
    return snap(rule("diff.space") / 2)


def frame(columns, vddl=False):
    """Rails, wells, implants, boundary and the supply labels of a slice."""
    if columns < 1 or int(columns) != columns:
        raise ValueError(f"a slice is a whole number of {COLUMN} um columns, not {columns}")
    right = width(columns)
    top = HEIGHT
    drawing = Drawing()

    # supply rails
    half = RAIL_WIDTH / 2
    drawing.rect("met1", 0, -half, right, half)
    drawing.rect("met1", 0, top - half, right, top + half)
    half = LI1_RAIL_WIDTH / 2
    drawing.rect("li1", 0, -half, right, half)
    drawing.rect("li1", 0, top - half, right, top + half)
    size = rule("mcon.size")
    for i in range(columns):
        x = PIN_X0 + RAIL_MCON_PITCH * i
        for y in (0, top):
            drawing.rect("mcon", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # wells and implants
    drawing.rect("nwell", -NWELL_OVERHANG, NWELL_Y[0], right + NWELL_OVERHANG, NWELL_Y[1])
    drawing.rect("nsdm", 0, NSDM_Y[0], right, NSDM_Y[1])
    drawing.rect("psdm", 0, PSDM_Y[0], right, PSDM_Y[1])

    # hvtp along the top edge closes the kit's band at every junction and across the shared rail
    drawing.rect("hvtp", 0, top - HVTP_DEPTH, right, top)

    # second supply
    if vddl:
        drawing.rect("met3", 0, VDDL_Y - VDDL_WIDTH / 2, right, VDDL_Y + VDDL_WIDTH / 2)

    drawing.rect("boundary", 0, 0, right, top)

    # supply pins and labels
    drawing.rect("met1.pin", 0, -RAIL_WIDTH / 2, right, RAIL_WIDTH / 2)
    drawing.rect("met1.pin", 0, top - RAIL_WIDTH / 2, right, top + RAIL_WIDTH / 2)
    drawing.label("met1.label", "VGND", PIN_X0, 0)
    drawing.label("met1.label", "VPWR", PIN_X0, top)
    drawing.label("nwell.label", "VPB", PIN_X0, top)
    drawing.label("pwell.label", "VNB", PIN_X0, 0)
    if vddl:
        drawing.rect("met3.pin", 0, VDDL_Y - VDDL_WIDTH / 2, right, VDDL_Y + VDDL_WIDTH / 2)
        drawing.label("met3.label", "VDDL", PIN_X0, VDDL_Y)
    return drawing

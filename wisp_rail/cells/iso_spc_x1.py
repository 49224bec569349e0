"""iso_spc_x1: dual-rail isolation, Yi = Ai and not ISO, in nine poly columns.

Each NAND stands beside the NOR that it drives, with the two NORs between them and the ISO
inverter at the right end (| marks a break in both diffusions):

    n   VGND [isob] s0 [A0] x0 | VGND [x0] Y0 [ISO] VGND [ISO] Y1 [x1] VGND | x1 [A1] s1 [isob] VGND [ISO] isob
    p   VPWR [isob] x0 [A0] VPWR | Y0 [x0] m0 [ISO] VPWR [ISO] m1 [x1] Y1 | VPWR [A1] x1 [isob] VPWR [ISO] isob

Every gate contact sits in the one licon level of the gate band, and the two ISO lines of the
NORs share one contact on a poly bar. x0 and x1 stay in li1: each rises in its break, runs
along the lane over the band to its NAND's p contact, and across the band to its NOR gate.
Y0 and Y1 rise between the contacts of their NOR and cross their x gate on the p side.
isob rises at the right end and joins the isob gate beside it in the band.

The inverter's gate has no contact among its neighbours: a poly stub runs under the isob
rise to a contact at the right end, whose li1 stripe is the ISO pin. met1 holds two straight
wires, isob along track 4 from the rise to the far isob gate and ISO along track 2 from the
bar to that stripe, and every pin keeps the tracks around it free.
"""

from ..frame import LI1_RAIL_WIDTH, PIN_PITCH_X, check, diff_keepout, frame, width
from ..geometry import Box, Drawing
from ..rules import GRID, rule, snap
from . import direct, parts, pins

NAME = "iso_spc_x1"
COLUMNS = 13

N, P = direct.N, direct.P

# device widths of the schematic
NAND_N, NAND_P, INVERTER, NOR_N, NOR_P = 0.52, 0.42, 0.42, 0.52, 0.675


def columns():
    n, p, column = direct.Device, direct.Device, direct.Column
    return [
        column("isob", n("VGND", "s0", NAND_N), p("VPWR", "x0", NAND_P)),
        column("A0", n("s0", "x0", NAND_N), p("x0", "VPWR", NAND_P)),
        column("x0", n("VGND", "Y0", NOR_N), p("Y0", "m0", NOR_P)),
        column("ISO", n("Y0", "VGND", NOR_N), p("m0", "VPWR", NOR_P)),
        column("ISO", n("VGND", "Y1", NOR_N), p("VPWR", "m1", NOR_P)),
        column("x1", n("Y1", "VGND", NOR_N), p("m1", "Y1", NOR_P)),
        column("A1", n("x1", "s1", NAND_N), p("VPWR", "x1", NAND_P)),
        column("isob", n("s1", "VGND", NAND_N), p("x1", "VPWR", NAND_P)),
        column("ISO", n("VGND", "isob", INVERTER), p("VPWR", "isob", INVERTER)),
    ]


class Sizes:
    """Distances of the column plan, from the rules."""

    def __init__(self):
        size = rule("licon.size")
        self.size, self.half = size, size / 2
        self.half_gate = rule("poly.width") / 2
        self.reach = rule("li1.licon_enclosure_one_way")
        self.li_gap = rule("li1.space")
        self.near = snap(self.half_gate + rule("licon.gate_space") + size / 2)
        self.contacted = snap(2 * self.near)
        self.side = snap(size + self.li_gap)
        self.ground_half = snap(size / 2 + self.reach)

        # an end licon that clears both long sides of its diffusion by the one-way enclosure
        # needs only the plain enclosure at the end
        self.short_end = snap(size / 2 + rule("licon.diff_enclosure"))

        # gate contacts and their clearance
        self.pad_half = snap(size / 2 + rule("licon.poly_enclosure"))
        self.pad_pitch = snap(2 * self.pad_half + rule("poly.space"))
        self.clear = snap(self.half_gate + rule("poly.space") + self.pad_half)

        # flat met1 via
        self.via_half = snap(parts.flat_via(Drawing(), 0, 0).width / 2)

    def broken(self):
        return snap(2 * (self.near + self.short_end) + rule("diff.space"))

    def narrowing(self):
        """Gate centres about a shared region that narrows: the wider diffusion stops
        poly.diff_space short of the narrower gate and still overhangs its own by poly.7."""
        return snap(max(self.contacted, 2 * self.half_gate + rule("poly.sd_extension") + rule("poly.diff_space")))

    def bar_gap(self):
        """The ISO gates' spacing that sets Y1 a whole number of pin columns from Y0."""
        span = PIN_PITCH_X * -(-2 * self.contacted // PIN_PITCH_X)
        return snap(span - self.contacted)


def positions(first, sizes):
    """Gate centres from the first one, the NANDs' gate contacts, the A0 and A1 pin columns
    and where x0 and x1 rise."""
    near, side, clear, half = sizes.near, sizes.side, sizes.clear, sizes.half

    # first NAND; x0 rises a stripe past the A0 contact and a stripe short of the NOR's ground
    x = [first, snap(first + sizes.contacted)]
    a0 = snap(x[0] + clear)
    rise0 = snap(a0 + side)

    # NORs
    x.append(snap(max(x[1] + sizes.broken(), rise0 + side + near)))
    x.append(snap(x[2] + sizes.contacted))
    x.append(snap(x[3] + sizes.bar_gap()))
    x.append(snap(x[4] + sizes.contacted))

    # second NAND, the same way round
    x.append(snap(x[5] + sizes.broken()))
    x.append(snap(max(x[6] + sizes.contacted, x[5] + near + 2 * side + clear)))
    a1 = snap(x[7] - clear)
    rise1 = snap(a1 - side)

    # A0 and A1 widen in the band to a pin column over their series node
    a0_pin = direct.first_column(snap(x[0] - near + sizes.ground_half + sizes.li_gap + half), a0, COLUMNS, "A0")
    a1_pin = direct.first_column(snap(x[6] - near + side), x[7], COLUMNS, "A1")
    pads = {"isob0": snap(min(a0 - sizes.pad_pitch, a0_pin - side)), "A0": a0, "A1": a1,
            "isob1": snap(max(a1 + sizes.pad_pitch, a1_pin + side))}
    if (snap(pads["isob0"] + sizes.pad_half) <= snap(x[0] - sizes.half_gate)
            or snap(pads["isob1"] - sizes.pad_half) >= snap(x[7] + sizes.half_gate)):
        raise pins.PinError(f"A0 at {a0_pin} um or A1 at {a1_pin} um pushes an isob contact off its gate")

    # inverter
    x.append(snap(max(x[7] + sizes.narrowing(), pads["isob1"] + clear)))
    return x, pads, {"A0": a0_pin, "A1": a1_pin}, (rise0, rise1)


def right_end(x, sizes):
    """The least slice width: the ISO contact one stripe past the isob rise, half a poly space in."""
    diffusion = snap(x[8] + sizes.near + sizes.short_end + diff_keepout())
    return snap(max(diffusion, x[8] + sizes.near + sizes.side + sizes.pad_half + rule("poly.space") / 2))


def draw():
    sizes = Sizes()
    lowest = snap(diff_keepout() + sizes.short_end + sizes.near)
    x, _, _, _ = positions(lowest, sizes)
    slack = snap(width(COLUMNS) - right_end(x, sizes))
    if slack < 0:
        raise ValueError(f"{NAME} needs {right_end(x, sizes)} um, over {COLUMNS} columns")

    # the slack moves the gates until every pin finds a free point of the pin grid
    refused = None
    for offset in range(int(round(slack / GRID)) + 1):
        try:
            return _draw(snap(lowest + offset * GRID), sizes)
        except pins.PinError as error:
            refused = error
    raise refused


def _draw(first, sizes):
    heights = parts.rows()
    right = width(COLUMNS)
    cols = columns()
    x, pad, pin_at, (rise0, rise1) = positions(first, sizes)
    size, half, near, side, reach = sizes.size, sizes.half, sizes.near, sizes.side, sizes.reach
    mid = lambda a, b: snap((x[a] + x[b]) / 2)
    t = {k: parts.track(k) for k in range(1, 7)}
    mcon_low = {k: snap(t[k] - half) for k in t}
    mcon_high = {k: snap(t[k] + half) for k in t}

    # li1 levels; the p contacts stand a space over the lane, so that x0 and x1 pass under them
    band = heights.band
    pad_low, pad_high = snap(band - reach), snap(band + size + reach)
    lane = (snap(pad_high + sizes.li_gap), snap(pad_high + sizes.li_gap + size))
    p_licon = snap(lane[1] + sizes.li_gap + reach)
    p_high = snap(p_licon + size + reach)
    n_short = snap(heights.n_bottom + rule("licon.diff_enclosure_one_way"))
    n_low = snap(n_short - reach)

    # pin columns; Y0 and Y1 rise on theirs
    bar, isob_rise = mid(3, 4), snap(x[8] + near)
    y0, y1 = snap(x[2] + near), snap(x[4] + near)
    direct.first_column(y0, y0, COLUMNS, "Y0")
    direct.first_column(y1, y1, COLUMNS, "Y1")
    y0_side = direct.first_column(snap(x[1] + near + side), snap(x[2] - near), COLUMNS, "Y0")
    y1_side = direct.first_column(snap(x[5] + near), snap(x[6] - near - side), COLUMNS, "Y1")
    iso_pin = direct.first_column(snap(isob_rise + side), snap(right - sizes.li_gap / 2 - half), COLUMNS, "ISO")

    # the ISO contact and via keep half a space from the side, under one stripe
    iso_contact = snap(min(iso_pin, right - rule("poly.space") / 2 - sizes.pad_half))
    iso_via = snap(min(iso_pin, right - rule("met1.space") / 2 - sizes.via_half))
    iso_left = snap(min(iso_pin, iso_contact, iso_via) - half)
    if iso_left < snap(isob_rise + half + sizes.li_gap):
        raise pins.PinError(f"ISO at {iso_pin} um finds no room past the isob rise")

    # diffusion and poly
    drawing = frame(COLUMNS)
    ends = {(row, index, end): near for row in (N, P)
            for index, end in ((0, "left"), (1, "right"), (2, "left"), (5, "right"), (6, "left"), (8, "right"))}
    direct.diffusion(drawing, cols, x, ends, heights, reach={key: sizes.short_end for key in ends})
    direct.columns_poly(drawing, cols, x, heights, pad_high, pad_low)
    plan = direct.Plan(drawing, x, heights)
    li, stripe, licon = plan.li, plan.stripe, plan.licon

    def gate(at, down=pad_low, up=pad_high):
        parts.gate_pad(drawing, at, band)
        return stripe(at, down, up)

    def contact(at, y, down=None, up=None):
        licon(at, y)
        return stripe(at, snap(min(y - reach, down if down is not None else y)), snap(max(y + size + reach, up or 0)))

    def ground(at, y):
        licon(at, y)
        parts.ground_contact(drawing, at, snap(y + size))

    # rails; the NORs' end grounds are narrow stripes, which leaves x0 and x1 room to rise beside them
    ground(snap(x[0] - near), n_short)
    for at in (bar, mid(7, 8)):
        ground(at, heights.n_licon)
    for at in (snap(x[2] - near), snap(x[5] + near)):
        contact(at, n_short, down=snap(-LI1_RAIL_WIDTH / 2))
    for at in (snap(x[0] - near), snap(x[1] + near), bar, snap(x[6] - near), mid(7, 8)):
        plan.supply(at, y=p_licon)

    # x0 through the first break
    contact(snap(x[1] + near), n_short)
    li(snap(x[1] + near - half), n_low, snap(rise0 + half), snap(n_short + size + reach))
    stripe(rise0, n_low, lane[1])
    li(snap(mid(0, 1) - half), lane[0], snap(rise0 + half), lane[1])
    contact(mid(0, 1), p_licon, down=lane[0])
    x0_gate = snap(y0 - side)
    gate(x0_gate)
    li(snap(rise0 - half), pad_low, snap(x0_gate + half), pad_high)

    # x1 through the second break
    contact(snap(x[6] - near), n_short)
    li(snap(rise1 - half), n_low, snap(x[6] - near + half), snap(n_short + size + reach))
    stripe(rise1, n_low, lane[1])
    li(snap(rise1 - half), lane[0], snap(mid(6, 7) + half), lane[1])
    contact(mid(6, 7), p_licon, down=lane[0])
    x1_gate = snap(y1 + side)
    gate(x1_gate)
    li(snap(x1_gate - half), pad_low, snap(rise1 + half), pad_high)

    # isob over track 4
    contact(isob_rise, n_short, up=p_high)
    licon(isob_rise, p_licon)
    gate(pad["isob1"])
    li(snap(pad["isob1"] - half), pad_low, snap(isob_rise + half), pad_high)
    stripe(mid(7, 8), pad_low, mcon_high[4])
    gate(pad["isob0"], up=mcon_high[4])
    isob_via = snap(x[0] - near)
    li(snap(isob_via - half), mcon_low[4], snap(pad["isob0"] + half), mcon_high[4])
    parts.met1_wire(drawing, t[4], (isob_via, mid(7, 8)), upright=False)

    # ISO over track 2
    drawing.rect("poly", snap(x[3] - sizes.half_gate), pad_low, snap(x[4] + sizes.half_gate), pad_high)
    gate(bar, down=mcon_low[2])
    drawing.rect("poly", snap(x[8] - sizes.half_gate), pad_low, iso_contact, pad_high)
    parts.gate_pad(drawing, iso_contact, band)
    iso_li = li(iso_left, mcon_low[2], snap(max(iso_pin, iso_contact) + half), mcon_high[6])
    parts.met1_wire(drawing, t[2], (bar, iso_via), upright=False)

    # Y0 and Y1
    y0_li = [contact(y0, heights.n_licon, up=mcon_high[6]),
             li(snap(y0_side - half), mcon_low[5], snap(y0 + half), mcon_high[6])]
    y1_li = [contact(y1, heights.n_licon, up=mcon_high[6]),
             li(snap(y1 - half), mcon_low[5], snap(y1_side + half), mcon_high[6])]
    licon(snap(x[2] - near), p_licon)
    licon(snap(x[5] + near), p_licon)

    # A0 and A1 down their series node
    inputs = {}
    for name in ("A0", "A1"):
        gate(pad[name])
        column = pin_at[name]
        inputs[name] = [li(snap(min(column, pad[name]) - half), pad_low, snap(max(column, pad[name]) + half), pad_high),
                        li(snap(column - half), mcon_low[1], snap(column + half), pad_high)]
    parts.implants(drawing, COLUMNS, heights)

    # pins, each labelled where its boxes meet
    def pin(name, *boxes):
        for box in boxes:
            drawing.box("li1.pin", box)
        meet = Box(max(b.x0 for b in boxes), max(b.y0 for b in boxes), min(b.x1 for b in boxes), min(b.y1 for b in boxes))
        pins.signal(drawing, name, meet, COLUMNS)

    pin("A0", *inputs["A0"])
    pin("A1", *inputs["A1"])
    pin("ISO", iso_li)
    pin("Y0", *y0_li)
    pin("Y1", *y1_li)
    return check(drawing, COLUMNS)

"""Two-input Direct-logic gates: one generalized C-element per output rail, drawn from one column plan.

Each column is one poly line, its n device below the gate band and its p device above
(| marks a break in the n diffusion, and the two A columns marked n have no p device):

    n   Y1 [n1] G | n1 [Y1] h [A0] G [A1] h [B0] G [B1] h | q [B1] G [B0] r | E [A1] q [A0] D [A1] r [A0] n0 [Y0] h | G [n0] Y0
    p   Y1 [n1] V   V [Y1] n1 [A0] . [A1] . [B0] . [B1] V   V [B1] . [B0] .   . (A1)  . (A0)  . [A1] . [A0] n0 [Y0] V   V [n0] Y0

The p side is one diffusion: both reset stacks meet at a VPWR contact, with each rail's hold
pFET and inverter at its own end. Stack 0's node p0b, which passes under the two A columns
that have no p device, is the least source and drain beside its gates and a neck of the least
diffusion width between them: its junction is the charge that drifts while rail 0 holds.
Under stack 1 the n side holds the hold bank and rail 1's hold, under stack 0 the set network
and rail 0's hold. The two B1 lines in the middle share one gate contact, which is the B1 pin.

Long nets run on the met1 tracks at 0.51 to 2.21 um, numbered 1 to 6: h on 1, the set drains
and n0 on 2, Y1 and r on 3 clear of the input pins, B0 on 4, A1 on 5 and A0 on 6. q runs in li1
along the top of the p side and Y0 along its bottom.

The AND and the XOR differ only in where two set drains go. D is the drain shared by the A0
device over q and the A1 device over r, E the drain of the A1 device over q, and r's A0 device
always drains into n0. The AND's q and r are its schematic's nodes; the XOR's q and r are its
schematic's r and q, so that the bottom gates stay B1 under q and B0 under r in both.
"""

import math
from dataclasses import dataclass

from ..frame import HEIGHT, LI1_RAIL_WIDTH, PIN_PITCH_Y, check, diff_keepout, frame, p_ceiling, router_pads, width
from ..geometry import Box, Drawing
from ..pcells import Region, fet
from ..rules import GRID, rule, snap
from . import parts, pins

N, P = "n", "p"


@dataclass(frozen=True)
class Device:
    left: str
    right: str
    w: float


@dataclass(frozen=True)
class Column:
    gate: str
    n: Device = None
    p: Device = None


# device widths: the reset stacks at the widest finger under the hvtp strip, the set devices and
# inverter nFETs as wide as the n row under the gate band, the holds at the least
SET, HOLD, STACK, INVERTER_N = 0.52, 0.42, 0.675, 0.52


def columns(shared, single):
    """The column plan; shared and single are the nets of the set drains D and E."""
    n, p = Device, Device
    return [
        Column("n1", n("Y1", "VGND", INVERTER_N), p("Y1", "VPWR", STACK)),
        Column("Y1", n("n1", "h", HOLD), p("VPWR", "n1", HOLD)),
        Column("A0", n("h", "VGND", HOLD), p("n1", "p1a", STACK)),
        Column("A1", n("VGND", "h", HOLD), p("p1a", "p1b", STACK)),
        Column("B0", n("h", "VGND", HOLD), p("p1b", "p1c", STACK)),
        Column("B1", n("VGND", "h", HOLD), p("p1c", "VPWR", STACK)),
        Column("B1", n("q", "VGND", SET), p("VPWR", "p0c", STACK)),
        Column("B0", n("VGND", "r", SET), p("p0c", "p0b", STACK)),
        Column("A1", n(single, "q", SET)),
        Column("A0", n("q", shared, SET)),
        Column("A1", n(shared, "r", SET), p("p0b", "p0a", STACK)),
        Column("A0", n("r", "n0", SET), p("p0a", "n0", STACK)),
        Column("Y0", n("n0", "h", HOLD), p("n0", "VPWR", HOLD)),
        Column("n0", n("VGND", "Y0", INVERTER_N), p("VPWR", "Y0", STACK)),
    ]


class Plan:
    """Gate centres and the drawing helpers that the routes below share."""

    def __init__(self, drawing, xs, heights):
        self.drawing, self.x, self.rows = drawing, xs, heights
        size = rule("licon.size")
        self.half = size / 2
        self.reach = rule("li1.licon_enclosure_one_way")
        self.n_licon = heights.n_licon
        self.p_licon = heights.p_high
        self.track = {k: parts.track(k) for k in range(1, 7)}

    def li(self, x0, y0, x1, y1):
        return self.drawing.rect("li1", x0, y0, x1, y1)

    def stripe(self, x, y0, y1):
        return self.li(x - self.half, y0, x + self.half, y1)

    def licon(self, x, y):
        return self.drawing.rect("licon", x - self.half, y, x + self.half, y + 2 * self.half)

    def contact(self, row, x, down=None, up=None, y=None):
        """A diffusion contact with li1 over it, stretched down to down or up to up."""
        if y is None:
            y = self.n_licon if row == N else self.p_licon
        self.licon(x, y)
        y0, y1 = snap(y - self.reach), snap(y + 2 * self.half + self.reach)
        return self.stripe(x, min(y0, down) if down is not None else y0, max(y1, up) if up is not None else y1)

    def ground(self, x):
        """A ground contact that ends at its licon, wide instead of tall, which keeps gate stripes above it."""
        self.licon(x, self.n_licon)
        return parts.ground_contact(self.drawing, x, snap(self.n_licon + 2 * self.half))

    def supply(self, x, y=None):
        return self.contact(P, x, up=HEIGHT + LI1_RAIL_WIDTH / 2, y=y)

    def reach_track(self, k):
        """li1 extent that an mcon on track k needs, as (bottom, top)."""
        return snap(self.track[k] - self.half), snap(self.track[k] + self.half)

    def wire(self, k, *xs):
        """met1 along track k with a via at each x."""
        return parts.met1_wire(self.drawing, self.track[k], xs, upright=False)


def gates(cols, first, gaps):
    xs = [first]
    for gap in gaps:
        xs.append(snap(xs[-1] + gap))
    if len(xs) != len(cols):
        raise ValueError(f"{len(cols)} columns take {len(cols) - 1} gaps, not {len(gaps)}")
    return xs


def diffusion(drawing, cols, xs, ends, heights, reach=None):
    """Each device as a one-finger fet, sharing regions with its row neighbours of the same net.

    ends maps (row, column, side) to the distance from the gate centre to the end contact, which
    breaks the diffusion there even beside a neighbour of the same net; reach maps some of those
    keys to the diffusion beyond that contact's centre, where it is not the licon's one-way
    enclosure."""
    half = rule("poly.width") / 2
    near = rule("poly.diff_space")
    beyond = snap(rule("licon.size") / 2 + rule("licon.diff_enclosure_one_way"))
    reach = reach or {}
    for row in (N, P):
        placed = [(index, getattr(column, row)) for index, column in enumerate(cols) if getattr(column, row)]
        for k, (index, device) in enumerate(placed):
            lengths = []
            for side, toward in (("left", -1), ("right", 1)):
                other = placed[k + toward] if 0 <= k + toward < len(placed) else None
                net = device.left if side == "left" else device.right
                joined = other and (other[1].right if side == "left" else other[1].left) == net
                if joined and (row, index, side) not in ends:
                    length = snap(abs(xs[other[0]] - xs[index]) - 2 * half)
                    if device.w > other[1].w:
                        length = snap(length - near)
                else:
                    length = snap(ends[row, index, side] - half + reach.get((row, index, side), beyond))
                lengths.append(length)
            device_fet = fet(row, device.w, 1, strap=None, regions=[Region([], length=lengths[0]), Region([], length=lengths[1])])
            y = heights.n_bottom if row == N else snap(p_ceiling() - device.w)
            drawing.add(device_fet.drawing, snap(xs[index] - half - lengths[0]), y)


def columns_poly(drawing, cols, xs, heights, pad_top, pad_bottom):
    """Each column's poly from its n gate to its p gate, or to the pad where it has one side only."""
    half, endcap = rule("poly.width") / 2, rule("poly.endcap")
    for column, x in zip(cols, xs):
        bottom = heights.n_bottom - endcap if column.n else pad_bottom
        top = snap(p_ceiling() + endcap) if column.p else pad_top
        drawing.rect("poly", x - half, bottom, x + half, top)


def clearance(other):
    """Least distance from a router's via on track 3 to one of ours on track 3 (same) or on track 2 or 4."""
    ours = parts.flat_via(Drawing(), 0, 0)
    theirs = max(router_pads(), key=lambda pad: pad.width)
    if other == "same":
        across = rule("met1.space")
    else:
        rise = PIN_PITCH_Y - (ours.height + theirs.height) / 2
        across = math.sqrt(max(0.0, rule("met1.space") ** 2 - rise ** 2))
    return snap(math.ceil((ours.width / 2 + theirs.width / 2 + across) / GRID - 1e-6) * GRID)


def first_column(lo, hi, columns, pin):
    for column in pins.grid_columns(columns):
        if lo - 1e-9 <= column <= hi + 1e-9:
            return column
    raise pins.PinError(f"pin {pin} finds no pin column between {lo} and {hi} um")


def draw(name, slice_columns, shared, single):
    size, half_gate = rule("licon.size"), rule("poly.width") / 2
    li_gap = rule("li1.space")
    side = snap(size + li_gap)  # a licon column to the next one, as li1 stripes
    step = parts.via_step()
    # a gate contact may slide off its gate until the contact's poly meets the gate's edge
    shift = snap((size + 2 * rule("licon.poly_enclosure") - 2 * half_gate) / 2)
    cols = columns(shared, single)

    # end contacts: beside the gate, one li1 stripe from its gate contact, or at a cell end,
    # one stripe from a gate contact that slides inwards
    end = {"near": snap(half_gate + rule("licon.gate_space") + size / 2), "stripe": side, "outer": snap(side - shift)}
    reach = snap(size / 2 + rule("licon.diff_enclosure_one_way"))

    def broken(left, right):
        return snap(end[left] + reach + rule("diff.space") + reach + end[right])

    # gate centres: 0.68 um where a stripe rises between two gate contacts, 0.5 um elsewhere
    # (the contacts' li1 plus one space), the diffusion breaks with their end contacts;
    # the break after the B0 gate leaves room for a via on track 4 between r's on 3 and A1's on 5
    stripe_gap, tight = snap(2 * side), snap(size + li_gap + 2 * rule("li1.licon_enclosure_one_way"))
    gaps = [broken("near", "stripe"), stripe_gap, tight, stripe_gap, tight, broken("near", "near"), tight,
            max(broken("stripe", "stripe"), snap(end["stripe"] + 2 * step)), stripe_gap, stripe_gap, stripe_gap,
            snap(stripe_gap - shift), broken("near", "near")]
    margin = snap(diff_keepout() + end["outer"] + reach)

    # the slack of the last column moves the gates until every input pin finds a free pin column
    slack = snap(width(slice_columns) - 2 * margin - sum(gaps))
    if slack < 0:
        raise ValueError(f"{name} needs {snap(2 * margin + sum(gaps))} um, over {slice_columns} columns")
    refused = None
    for offset in range(int(round(slack / GRID)) + 1):
        try:
            return _draw(name, slice_columns, shared, single, gates(cols, snap(margin + offset * GRID), gaps), end, shift)
        except pins.PinError as error:
            refused = error
    raise refused


def _draw(name, slice_columns, shared, single, x, end, shift):
    heights = parts.rows()
    size, half_gate = rule("licon.size"), rule("poly.width") / 2
    li_gap = rule("li1.space")
    side = snap(size + li_gap)
    mcon = rule("mcon.size") / 2
    step = parts.via_step()
    cols = columns(shared, single)

    # p0b: no contact, the least source and drain beside its two gates, and a neck of the least width
    # along the top between them, which keeps the charge of its drift small
    stub = snap(half_gate + rule("poly.sd_extension"))
    ends = {
        (N, 0, "left"): end["outer"], (N, 0, "right"): end["near"], (N, 1, "left"): end["stripe"],
        (N, 5, "right"): end["near"], (N, 6, "left"): end["near"], (N, 7, "right"): end["stripe"],
        (N, 8, "left"): end["stripe"], (N, 12, "right"): end["near"], (N, 13, "left"): end["near"],
        (N, 13, "right"): end["outer"], (P, 0, "left"): end["outer"], (P, 13, "right"): end["outer"],
        (P, 7, "right"): stub, (P, 10, "left"): stub,
    }
    drawing = frame(slice_columns)
    diffusion(drawing, cols, x, ends, heights, reach={(P, 7, "right"): 0.0, (P, 10, "left"): 0.0})
    drawing.rect("diff", x[7] + half_gate, snap(p_ceiling() - rule("diff.width")), x[10] - half_gate, p_ceiling())
    plan = Plan(drawing, x, heights)
    li, stripe, contact, wire = plan.li, plan.stripe, plan.contact, plan.wire
    band = heights.band
    pad_low, pad_high = snap(band - plan.reach), snap(band + size + plan.reach)
    columns_poly(drawing, cols, x, heights, pad_high, snap(band - rule("licon.poly_enclosure_one_way")))

    def pad(index, offset=0.0, down=None, up=None, at=None):
        """A gate contact in the band with li1 over it, stretched down to down or up to up."""
        centre = snap((x[index] if at is None else at) + offset)
        parts.gate_pad(drawing, centre, band)
        return stripe(centre, min(pad_low, down) if down is not None else pad_low,
                      max(pad_high, up) if up is not None else pad_high)

    t = plan.track
    low = {k: plan.reach_track(k)[0] for k in t}
    high = {k: plan.reach_track(k)[1] for k in t}
    # li1 one space over a gate contact's li1 and under the p contacts
    level_low = (snap(pad_high + li_gap), snap(pad_high + li_gap + size))
    level_high = (low[6], high[6])
    mid = lambda a, b: snap((x[a] + x[b]) / 2)

    # rails; the last supply contact sits high, so that Y0 can pass under it
    for at in (x[0] + end["near"], mid(2, 3), mid(4, 5), mid(6, 7), x[13] - end["near"]):
        plan.ground(at)
    for at in (x[0] + end["stripe"], x[5] + end["stripe"]):
        plan.supply(at)
    plan.supply(mid(12, 13), y=snap(p_ceiling() - rule("licon.diff_enclosure") - size))

    # Y1: output stripe at the left end, to its hold gate on track 3, one via step from n1's via on track 2
    y1_x = snap(x[0] - end["outer"])
    contact(N, y1_x, up=heights.p_high)
    contact(P, y1_x, down=heights.n_licon)
    n1_x = snap(x[1] - end["stripe"])
    y1_via = snap(n1_x + step)
    pad(1)
    li(x[1] - plan.half, pad_low, y1_via + plan.half, pad_high)
    wire(3, y1_x, y1_via)

    # n1: inverter gate, n and p nodes; the set drain that belongs to it on track 2
    pad(0, shift)
    li(x[0] + shift - plan.half, band, n1_x, band + size)
    contact(N, n1_x, up=heights.p_high + size)
    drawing.label("li1.label", "n1", n1_x, heights.n_licon + size / 2)
    contact(P, mid(1, 2))
    li(n1_x - plan.half, heights.p_high, mid(1, 2) + plan.half, heights.p_high + size)

    # h: the hold network's common node on track 1
    h_xs = [mid(1, 2), mid(3, 4), x[5] + end["near"], x[12] + end["near"]]
    for at in h_xs:
        contact(N, at, up=high[1])
    wire(1, *h_xs)

    # inputs: A0 on track 6, A1 on track 5, B0 on track 4 through jogs at both its gates
    a0_pin = pad(2, up=high[6])
    pad(9, up=high[6])
    pad(11, up=high[6])
    a0_wire = wire(6, x[2], x[9], x[11])
    a1_pin = pad(3, shift, up=high[5])
    pad(8, up=high[5])
    pad(10, up=high[5])
    a1_wire = wire(5, x[3] + shift, x[8], x[10])
    # B0's first via sits as far right as the B1 line allows, which leaves its pin room on the left
    b0_vias = (snap(x[5] - side / 2), mid(6, 7))
    b0_pin = pad(4, up=level_low[1])
    li(x[4] - plan.half, low[4], b0_vias[0] + plan.half, level_low[1])
    pad(7, up=level_low[1])
    li(b0_vias[1] - plan.half, low[4], x[7] + plan.half, level_low[1])
    b0_wire = wire(4, *b0_vias)

    # q: the set network's node under B1, through both rows and along the top of the p side;
    # its first stripe passes the B1 line, which has no contact of its own there
    q_xs = [x[6] - end["near"], x[8] + end["stripe"]]
    for at in q_xs:
        contact(N, at, up=level_high[1])
    li(q_xs[0] - plan.half, level_high[0], q_xs[1] + plan.half, level_high[1])

    # B1: both gates meet in a poly bar over the break, with one contact that is the pin
    # (the bar is as tall as the contact's poly up to the contact, so that no notch opens beside the B1 line)
    bar = rule("poly.width")
    b1_x = first_column(b0_vias[0] + clearance("across"), q_xs[0] - side, slice_columns, "B1")
    b1_pin = pad(5, at=b1_x)
    drawing.rect("poly", x[5] - half_gate, snap(band - rule("licon.poly_enclosure_one_way")), b1_x,
                 snap(band + size + rule("licon.poly_enclosure_one_way")))
    drawing.rect("poly", b1_x, snap(band + size / 2 - bar / 2), x[6] + half_gate, snap(band + size / 2 + bar / 2))

    # r: the node under B0, on track 3 over the band
    r_xs = [x[7] + end["stripe"], x[10] + end["stripe"]]
    for at in r_xs:
        contact(N, at, up=high[3])
    wire(3, *r_xs)

    # n0: its node through both rows, the inverter gate and the set drain on track 2
    n0_x = x[11] + end["stripe"]
    contact(N, n0_x, up=heights.p_high)
    contact(P, n0_x, down=heights.n_licon)
    drawing.label("li1.label", "n0", n0_x, heights.n_licon + size / 2)
    n0_gate = snap(x[13] - shift)
    pad(13, -shift, down=low[2])

    # set drains: D beside r, E at the end after the break
    d_x, e_x = x[9] + end["stripe"], x[8] - end["stripe"]
    contact(N, d_x, up=high[2])
    contact(N, e_x, up=high[2])
    if single == "n1":
        wire(2, n1_x, e_x)
        wire(2, d_x, n0_x, n0_gate)
    else:
        # D goes left to n1 on track 2, so E takes track 4 to n0, its via one step from r's and A1's
        wire(2, n1_x, d_x)
        wire(2, n0_x, n0_gate)
        e_via = snap(x[8] - step)
        stripe(e_x, high[2], level_low[1])
        li(e_via - plan.half, low[4], e_x + plan.half, level_low[1])
        wire(4, e_via, n0_x)

    # Y0: hold gate along the low p level to the output stripe at the right end
    y0_x = snap(x[13] + end["outer"])
    contact(N, y0_x, up=heights.p_high)
    contact(P, y0_x, down=heights.n_licon, up=high[6])
    pad(12, shift, up=level_low[1])
    li(x[12] + shift - plan.half, level_low[0], y0_x + plan.half, level_low[1])

    parts.implants(drawing, slice_columns, heights)

    # pins: each input on its gate contact, widened in the band to the first pin column where a
    # router's via on track 3 keeps clear of our vias; each output on its end stripe
    def widen(pin, contact_li, lo, hi):
        column = first_column(lo, hi, slice_columns, pin)
        box = li(min(contact_li.x0, column - mcon), pad_low, max(contact_li.x1, column + mcon), pad_high)
        pins.signal(drawing, pin, box, slice_columns)
        return box

    apart = li_gap + mcon
    a0_box = widen("A0", a0_pin, y1_via + clearance("same"), a1_pin.x0 - apart)
    a1_box = widen("A1", a1_pin, a0_box.x1 + apart, b0_pin.x0 - apart)
    widen("B0", b0_pin, a1_box.x1 + apart, b0_vias[0] - clearance("across"))
    pins.signal(drawing, "B1", Box(b1_pin.x0, pad_low, b1_pin.x1, pad_high), slice_columns)
    # the inputs' met1 runs are pin shapes too, so that a router lands on them anywhere along their
    # tracks instead of crowding the four gate contacts in the band
    for pin_name, run in (("A0", a0_wire), ("A1", a1_wire), ("B0", b0_wire)):
        pins.signal(drawing, pin_name, run, slice_columns, layer="met1")
    for pin_name, at, level in (("Y1", y1_x, 1), ("Y0", y0_x, 6)):
        column = pins.nearest_column(at, slice_columns)
        box = li(min(at - plan.half, column - mcon), low[level], max(at + plan.half, column + mcon), high[level])
        pins.signal(drawing, pin_name, box, slice_columns)
    return check(drawing, slice_columns)

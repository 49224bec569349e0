"""Two-input Direct-logic gates: one generalized C-element per output rail, drawn from one column plan.

Columns, left to right, each one poly line (n device below the band, p device above):

    n side  Y1 [n1] G | n1 [Y1] h [A0] G [A1] h [B0] G [B1] h | q [B1] G [B0] r | E [A1] q [A0] D [A1] r [A0] n0 [Y0] h | G [n0] Y0
    p side  Y1 [n1] V   V [Y1] n1 [A0] . [A1] . [B0] . [B1] V   V [B1] . [B0] .   .   .   .   .   . [A1] . [A0] n0 [Y0] V   V [n0] Y0

The p side is one diffusion: both reset stacks meet at a shared VPWR contact, with each rail's
hold pFET and inverter at its own end. The n side holds the hold bank and the rail 1 hold under
stack 1, and the set network and the rail 0 hold under stack 0. The two B1 lines in the middle
share one gate contact, which is the B1 pin.

The two gates differ only in where two set drains go. D is the drain shared by the A0 device
over q and the A1 device over r, E the drain of the A1 device over q; r's A0 device always
drains into n0. The AND's q and r are its schematic's nodes, and the XOR's q and r are its
schematic's r and q, so that the bottom gates stay B1 under q and B0 under r in both.
"""

from dataclasses import dataclass

from ..frame import HEIGHT, LI1_RAIL_WIDTH, check, diff_keepout, frame, p_ceiling, width
from ..geometry import Box
from ..pcells import Region, fet, via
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


# device widths: the reset stacks at the widest finger under the hvtp strip, the holds at the least
SET, HOLD, STACK, INVERTER_N = 0.65, 0.42, 0.675, 0.65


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
        # one licon level in each diffusion, clear of the li1 rails and of the gate band
        self.n_licon = snap(LI1_RAIL_WIDTH / 2 + rule("li1.space") + self.reach)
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
        return self.contact(N, x, down=-LI1_RAIL_WIDTH / 2)

    def supply(self, x, y=None):
        return self.contact(P, x, up=HEIGHT + LI1_RAIL_WIDTH / 2, y=y)

    def reach_track(self, k):
        """li1 extent that an mcon on track k needs, as (bottom, top)."""
        return snap(self.track[k] - self.half), snap(self.track[k] + self.half)

    def via(self, x, k):
        return parts.flat_via(self.drawing, x, self.track[k])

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


def diffusion(drawing, cols, xs, ends, heights):
    """Each device as a one-finger fet, sharing regions with its row neighbours of the same net.

    ends maps (row, column, side) to the distance from the gate centre to the end contact."""
    half = rule("poly.width") / 2
    near = rule("poly.diff_space")
    beyond = snap(rule("licon.size") / 2 + rule("licon.diff_enclosure_one_way"))
    for row in (N, P):
        placed = [(index, getattr(column, row)) for index, column in enumerate(cols) if getattr(column, row)]
        for k, (index, device) in enumerate(placed):
            lengths = []
            for side, step in (("left", -1), ("right", 1)):
                other = placed[k + step] if 0 <= k + step < len(placed) else None
                net = device.left if side == "left" else device.right
                if other and (other[1].right if side == "left" else other[1].left) == net:
                    length = snap(abs(xs[other[0]] - xs[index]) - 2 * half)
                    if device.w > other[1].w:
                        length = snap(length - near)
                else:
                    length = snap(ends[row, index, side] - half + beyond)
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


def draw(name, slice_columns, shared, single):
    heights = parts.rows()
    size, half_gate = rule("licon.size"), rule("poly.width") / 2
    li_gap = rule("li1.space")
    side = snap(size + li_gap)  # a licon column to the next one, as li1 stripes
    cols = columns(shared, single)

    # gaps between gate centres: 0.68 where a stripe rises between two pads, 0.5 elsewhere,
    # and a diffusion break with its two end contacts
    stripe_gap, tight = snap(2 * side), 0.5
    # end contacts: beside the gate, one stripe away from its pad, or one via step from a via over the gate
    step = parts.via_step()
    end = {"near": snap(half_gate + rule("licon.gate_space") + size / 2), "stripe": side, "far": step}
    diff_gap = rule("diff.space")

    def broken(left, right):
        reach = snap(size / 2 + rule("licon.diff_enclosure_one_way"))
        return snap(end[left] + reach + diff_gap + reach + end[right])

    # the break after the B0 gate also leaves room for a via on track 4 between r's on track 3 and A1's on 5
    gaps = [broken("near", "far"), stripe_gap, tight, stripe_gap, stripe_gap, broken("near", "stripe"), tight,
            max(broken("far", "stripe"), snap(end["far"] + 2 * step)), stripe_gap, stripe_gap, stripe_gap, stripe_gap,
            broken("near", "near")]
    first = snap(diff_keepout() + end["stripe"] + size / 2 + rule("licon.diff_enclosure_one_way"))
    x = gates(cols, first, gaps)
    right = snap(x[-1] + first)
    if right > width(slice_columns) + 1e-9:
        raise ValueError(f"{name} needs {right} um, over {slice_columns} columns")

    ends = {
        (N, 0, "left"): end["stripe"], (N, 0, "right"): end["near"], (N, 1, "left"): end["far"],
        (N, 5, "right"): end["near"], (N, 6, "left"): end["stripe"], (N, 7, "right"): end["far"],
        (N, 8, "left"): end["stripe"], (N, 12, "right"): end["near"], (N, 13, "left"): end["near"],
        (N, 13, "right"): end["stripe"], (P, 0, "left"): end["stripe"], (P, 13, "right"): end["stripe"],
    }
    drawing = frame(slice_columns)
    diffusion(drawing, cols, x, ends, heights)
    plan = Plan(drawing, x, heights)
    li, stripe, contact, via, wire = plan.li, plan.stripe, plan.contact, plan.via, plan.wire
    band = heights.band
    pad_low, pad_high = snap(band - plan.reach), snap(band + size + plan.reach)
    columns_poly(drawing, cols, x, heights, snap(pad_high), snap(band - rule("licon.poly_enclosure_one_way")))

    def pad(index, at=None, down=None, up=None):
        """A gate contact in the band with li1 over it, stretched down to down or up to up."""
        centre = x[index] if at is None else at
        licon = parts.gate_pad(drawing, centre, band)
        return stripe(centre, min(pad_low, down) if down is not None else pad_low, max(pad_high, up) if up is not None else pad_high), licon

    t = plan.track
    low = {k: plan.reach_track(k)[0] for k in t}
    high = {k: plan.reach_track(k)[1] for k in t}
    # li1 just above the pads, under the p contacts: one li1 space over a pad's li1
    level_low = (snap(pad_high + li_gap), snap(pad_high + li_gap + size))
    level_high = (low[6], high[6])
    mid = lambda a, b: snap((x[a] + x[b]) / 2)

    # rails
    for at in (x[0] + end["near"], mid(2, 3), mid(4, 5), mid(6, 7), x[13] - end["near"]):
        plan.ground(at)
    for at in (x[0] + end["stripe"], x[5] + end["stripe"]):
        plan.supply(at)
    # the last one sits high, so that Y0 can pass under it
    plan.supply(mid(12, 13), y=snap(p_ceiling() - rule("licon.diff_enclosure") - size))

    # Y1: output stripe at the left end, to its hold gate on track 3
    y1_x = x[0] - end["stripe"]
    contact(N, y1_x, up=heights.p_high)
    y1_out = contact(P, y1_x, down=heights.n_high)
    y1_pad, _ = pad(1)
    wire(3, y1_x, x[1])

    # n1: inverter gate, n and p nodes; the set drain that belongs to it on track 2
    n1_x = x[1] - end["far"]
    pad(0)
    li(x[0] - plan.half, band, n1_x, band + size)
    contact(N, n1_x, up=heights.p_high + size)
    contact(P, mid(1, 2))
    li(n1_x - plan.half, heights.p_high, mid(1, 2) + plan.half, heights.p_high + size)

    # h: the hold network's common node on track 1
    h_xs = [mid(1, 2), mid(3, 4), x[5] + end["near"], x[12] + end["near"]]
    for at in h_xs:
        contact(N, at, up=high[1])
    wire(1, *h_xs)

    # inputs: A0 on track 6, A1 on track 5, B0 on track 4 (its first gate through a jog)
    a0_pads = [pad(i, up=high[6]) for i in (2, 9, 11)]
    wire(6, x[2], x[9], x[11])
    a1_pads = [pad(i, up=high[5]) for i in (3, 8, 10)]
    wire(5, x[3], x[8], x[10])
    b0_jog = snap(x[4] + side)
    b0_pad, _ = pad(4, up=level_low[1])
    li(x[4] - plan.half, low[4], b0_jog + plan.half, level_low[1])
    pad(7, up=high[4])
    wire(4, b0_jog, x[7])

    # B1: both gates meet in a poly bar over the break, with one contact that is the pin
    bar = rule("poly.width")
    drawing.rect("poly", x[5] - half_gate, snap(band + size / 2 - bar / 2), x[6] + half_gate, snap(band + size / 2 + bar / 2))
    b1_x = snap(x[6] - end["stripe"] - side - side)
    b1_pin, _ = pad(5, at=b1_x)

    # q: the set network's node under B1, through both rows and along the top of the p side
    q_xs = [x[6] - end["stripe"], x[8] + end["stripe"]]
    for at in q_xs:
        contact(N, at, up=level_high[1])
    li(q_xs[0] - plan.half, level_high[0], q_xs[1] + plan.half, level_high[1])

    # r: the node under B0, on track 3 over the band
    r_xs = [x[7] + end["far"], x[10] + end["stripe"]]
    for at in r_xs:
        contact(N, at, up=high[3])
    wire(3, *r_xs)

    # n0: its node through both rows, the inverter gate and the set drain on track 2
    n0_x = x[11] + end["stripe"]
    contact(N, n0_x, up=heights.p_high)
    contact(P, n0_x, down=heights.n_high)
    pad(13, down=low[2])

    # set drains: D beside r, E at the end after the break
    d_x, e_x = x[9] + end["stripe"], x[8] - end["stripe"]
    contact(N, d_x, up=high[2])
    contact(N, e_x, up=high[2])
    if single == "n1":
        wire(2, n1_x, e_x)
        wire(2, d_x, n0_x, x[13])
    else:
        # D goes left to n1 on track 2, so E takes track 4 to n0, its via one step from r's and A1's
        wire(2, n1_x, d_x)
        wire(2, n0_x, x[13])
        e_via = snap(x[8] - step)
        stripe(e_x, high[2], level_low[1])
        li(e_via - plan.half, low[4], e_x + plan.half, level_low[1])
        wire(4, e_via, n0_x)

    # Y0: hold gate along the low p level to the output stripe at the right end
    y0_x = x[13] + end["stripe"]
    contact(N, y0_x, up=heights.p_high)
    y0_out = contact(P, y0_x, down=heights.n_high, up=high[6])
    pad(12, up=level_low[1])
    li(x[12] - plan.half, level_low[0], y0_x + plan.half, level_low[1])

    parts.implants(drawing, slice_columns, heights)

    # pins: each input on a gate contact widened to the nearest free pin column on track 3,
    # each output on its end stripe, widened to a pin column where no met1 runs
    mcon = rule("mcon.size") / 2
    # B0 lands left of its gate, away from its own via on track 4, and B1 right of its contact
    for pin_name, at, towards in (("A0", x[2], x[2]), ("A1", x[3], x[3]), ("B0", x[4], snap(x[4] - side)),
                                  ("B1", b1_x, snap(b1_x + side))):
        column = pins.nearest_column(towards, slice_columns)
        box = li(min(at, column) - mcon, pad_low, max(at, column) + mcon, pad_high)
        pins.signal(drawing, pin_name, box, slice_columns)
    for pin_name, at, level in (("Y1", y1_x, 1), ("Y0", y0_x, 6)):
        column = pins.nearest_column(at, slice_columns)
        box = li(min(at - plan.half, column - mcon), low[level], max(at + plan.half, column + mcon), high[level])
        pins.signal(drawing, pin_name, box, slice_columns)
    return check(drawing, slice_columns)

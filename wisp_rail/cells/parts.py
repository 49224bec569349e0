"""Pieces that the drawn slices share: row heights, gate pads, met1 wires, rail contacts and implants."""

import math
from dataclasses import dataclass

from ..frame import HEIGHT, LI1_RAIL_WIDTH, NWELL_Y, PIN_PITCH_Y, PIN_Y0, lvt_gate_floor, lvtn_floor, width
from ..geometry import Box, Drawing
from ..pcells import via
from ..rules import GRID, rule, snap


@dataclass(frozen=True)
class Rows:
    """Heights of a slice's two diffusions and the gate band between: one licon level in n,
    a low and a high one in p."""

    n_bottom: float
    n_licon: float
    n_top: float
    band: float
    p_bottom: float
    p_low: float
    p_high: float
    p_top: float

    @property
    def n_width(self):
        return snap(self.n_top - self.n_bottom)

    @property
    def p_width(self):
        return snap(self.p_top - self.p_bottom)


def rows():
    size, li_gap = rule("licon.size"), rule("li1.space")
    enclosure = rule("licon.diff_enclosure")

    # p as low as the n-well allows, the gate contacts right under it, n up to them
    p_bottom = snap(NWELL_Y[0] + rule("nwell.pdiff_enclosure"))
    band = snap(p_bottom - rule("licon.poly_to_pdiff") - size)
    n_top = snap(min(band - rule("licon.poly_to_diff"), NWELL_Y[0] - rule("nwell.ndiff_space")))

    # n gates stand on the lvt gate floor, its licons as low as the li1 rail allows
    n_bottom = snap(max(lvt_gate_floor(), rule("poly.space") / 2 + rule("poly.endcap")))
    n_licon = snap(max(n_bottom + enclosure, LI1_RAIL_WIDTH / 2 + li_gap + rule("li1.licon_enclosure_one_way")))

    p_low = snap(p_bottom + enclosure)
    p_high = snap(p_low + size + li_gap)
    p_top = snap(p_high + size + enclosure)
    return Rows(n_bottom, n_licon, n_top, band, p_bottom, p_low, p_high, p_top)


def track(index):
    """Height of row index of the pin grid, where a met1 track runs: 1 for 0.51 um up to 6 for 2.21 um."""
    return snap(PIN_Y0 + PIN_PITCH_Y * index)


def gate_pad(drawing, x, band):
    """A poly pad with its licon in the gate band, centred on x."""
    size = rule("licon.size")
    reach, one_way = rule("licon.poly_enclosure"), rule("licon.poly_enclosure_one_way")
    drawing.rect("poly", x - size / 2 - reach, band - one_way, x + size / 2 + reach, band + size + one_way)
    return drawing.rect("licon", x - size / 2, band, x + size / 2, band + size)


def upright_via(drawing, x, y):
    """An mcon at (x, y) whose met1 pad stands taller than wide, which keeps the pad off the next track."""
    half = rule("mcon.size") / 2
    stack = via("li1", "met1", Box(snap(x - half), snap(y - half - GRID), snap(x + half), snap(y + half + GRID)))
    drawing.add(stack)
    return stack.extent("met1")


def flat_via(drawing, x, y):
    """An mcon at (x, y) whose met1 pad lies along the track, which leaves the tracks above and below free."""
    half = rule("mcon.size") / 2
    stack = via("li1", "met1", Box(snap(x - half - GRID), snap(y - half), snap(x + half + GRID), snap(y + half)))
    drawing.add(stack)
    return stack.extent("met1")


def via_step():
    """Least distance between the centres of two flat vias of different nets on neighbouring tracks."""
    pad = flat_via(Drawing(), 0, 0)
    rise = PIN_PITCH_Y - pad.height
    across = math.sqrt(max(0.0, rule("met1.space") ** 2 - rise ** 2))
    return snap(math.ceil((pad.width + across) / GRID - 1e-6) * GRID)


def met1_wire(drawing, y, xs, upright=True):
    """A met1 wire along y joining a via at each x; li1 must lie under each via."""
    place = upright_via if upright else flat_via
    ends = [place(drawing, x, y) for x in sorted(xs)]
    half = rule("met1.width") / 2
    return drawing.rect("met1", ends[0].x0, snap(y - half), ends[-1].x1, snap(y + half))


def ground_contact(drawing, x, top):
    """li1 from the ground rail up to top, one licon wide about x with the li1 reach each side."""
    half = rule("licon.size") / 2 + rule("li1.licon_enclosure_one_way")
    return drawing.rect("li1", x - half, -LI1_RAIL_WIDTH / 2, x + half, top)


def supply_contact(drawing, x, bottom):
    half = rule("licon.size") / 2 + rule("li1.licon_enclosure_one_way")
    return drawing.rect("li1", x - half, bottom, x + half, HEIGHT + LI1_RAIL_WIDTH / 2)


def implants(drawing, columns, rows):
    """NPC along the gate band and LVTN over the n side, from the frame's LVTN floor."""
    right, npc = width(columns), rule("npc.poly_licon_enclosure")
    drawing.rect("npc", 0, rows.band - npc, right, rows.band + rule("licon.size") + npc)
    drawing.rect("lvtn", 0, lvtn_floor(), right, snap(rows.n_top + rule("lvtn.gate_enclosure")))

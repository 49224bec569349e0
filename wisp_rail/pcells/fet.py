"""Fingered lvt nFETs and standard pFETs on one shared diffusion."""

from dataclasses import dataclass, field

from ..geometry import Box, Drawing
from ..rules import RULES, rule, snap
from .via import via

MODELS = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8"}
LENGTH = 0.15


class PCellError(ValueError):
    pass


@dataclass
class Region:
    """Diffusion beside a gate. contacts holds licon centres above the diffusion's bottom edge."""

    contacts: object = "auto"
    length: float = None
    licon_x: float = None


@dataclass
class Fet:
    kind: str
    model: str
    w: float
    fingers: int
    drawing: Drawing
    diffusion: Box
    gates: list = field(default_factory=list)
    regions: list = field(default_factory=list)
    licons: list = field(default_factory=list)
    gate_licons: list = field(default_factory=list)


def model_of(kind):
    for key, model in MODELS.items():
        if kind in (key, model):
            return key, model
    raise PCellError(f"unknown device {kind!r}: the cells use {MODELS['n']} (n) and {MODELS['p']} (p) only")


def _limits(w, l, fingers):
    least = RULES["diff.gate_width"]
    if l is None or abs(l - LENGTH) > 1e-9:
        raise PCellError(f"L {l} um: every FET is drawn at L {LENGTH} um (poly.1a {rule('poly.width')} um, the only length characterised)")
    if w is None or w < least.value - 1e-9:
        raise PCellError(f"W {w} um per finger is under {least.value} um ({least.klayout}, Magic {least.magic})")
    if abs(snap(w) - w) > 1e-9:
        raise PCellError(f"W {w} um is off the {rule('grid')} um grid (x.1b)")
    if int(fingers) != fingers or fingers < 1:
        raise PCellError(f"{fingers} fingers: a FET has a whole number of fingers, one or more")


def contacted_length():
    """Diffusion between two gates that holds a licon column."""
    return snap(2 * rule("licon.gate_space") + rule("licon.size"))


def end_length():
    """Diffusion beyond the last gate that holds a licon column."""
    return snap(rule("licon.gate_space") + rule("licon.size") + rule("licon.diff_enclosure_one_way"))


def bare_length():
    """Diffusion between two gates with no contact."""
    return rule("poly.space")


def licon_rows(w):
    """Licon centres that fit a finger of width w, at the licon pitch, centred."""
    size, pitch = rule("licon.size"), snap(rule("licon.size") + rule("licon.space"))
    inner = w - 2 * rule("licon.diff_enclosure")
    count = max(1, int((inner - size) / pitch + 1e-9) + 1)
    first = snap((w - (count - 1) * pitch) / 2)
    return [snap(first + i * pitch) for i in range(count)]


def fet(kind, w, fingers=1, l=LENGTH, gate_contact=None, strap="li1", regions=None):
    """Diffusion, gates and licons with the lower left corner of the diffusion at (0, 0).

    gate_contact is None, "top" or "bottom": a poly bar joining the gates beyond the diffusion, contacted on li1.
    strap is None (licons only), "li1" or "met1" over each contacted region.
    """
    key, model = model_of(kind)
    _limits(w, l, fingers)
    if strap not in (None, "li1", "met1"):
        raise PCellError(f"strap {strap!r}: None, li1 or met1")
    if gate_contact not in (None, "top", "bottom"):
        raise PCellError(f"gate contact {gate_contact!r}: None, top or bottom")
    regions = list(regions) if regions else [Region() for _ in range(fingers + 1)]
    if len(regions) != fingers + 1:
        raise PCellError(f"{fingers} fingers have {fingers + 1} regions, not {len(regions)}")

    drawing = Drawing()
    size, gate_space = rule("licon.size"), rule("licon.gate_space")
    spans, x = [], 0.0
    for index, region in enumerate(regions):
        contacts = licon_rows(w) if region.contacts == "auto" else list(region.contacts)
        end = index in (0, fingers)
        least = (end_length() if end else contacted_length()) if contacts else (rule("poly.sd_extension") if end else bare_length())
        length = snap(region.length if region.length is not None else least)
        if length < least - 1e-9:
            raise PCellError(f"region {index} is {length} um long, under {least} um")
        spans.append((x, snap(x + length), contacts, region.licon_x))
        x = snap(x + length + (l if index < fingers else 0))
    total = spans[-1][1]
    result = Fet(key, model, w, fingers, drawing, drawing.rect("diff", 0, 0, total, w))

    # gates
    endcap = rule("poly.endcap")
    for left, right, _, _ in spans[:-1]:
        result.gates.append(drawing.rect("poly", right, -endcap, snap(right + l), snap(w + endcap)))

    # licons
    for index, (left, right, contacts, licon_x) in enumerate(spans):
        if licon_x is None:
            if index == 0:
                centre = snap(right - gate_space - size / 2)
            elif index == fingers:
                centre = snap(left + gate_space + size / 2)
            else:
                centre = snap((left + right) / 2)
        else:
            centre = snap(left + licon_x)
        column = [drawing.rect("licon", centre - size / 2, y - size / 2, centre + size / 2, y + size / 2) for y in contacts]
        result.regions.append(Box(left, 0, right, w))
        result.licons.append(column)
        if column and strap:
            reach = rule("li1.licon_enclosure_one_way")
            stripe = drawing.rect("li1", centre - size / 2, column[0].y0 - reach, centre + size / 2, column[-1].y1 + reach)
            if strap == "met1":
                drawing.add(via("li1", "met1", stripe))

    if gate_contact:
        _gate_bar(result, gate_contact)
    return result


def _gate_bar(result, side):
    """Poly bar joining every gate beyond the diffusion, with licons on li1."""
    drawing, w = result.drawing, result.w
    size, poly_reach = rule("licon.size"), rule("licon.poly_enclosure")
    gap = rule("licon.poly_to_pdiff") if result.kind == "p" else rule("licon.poly_to_diff")
    if side == "top":
        y0 = snap(w + gap)
        bar = Box(result.gates[0].x0, snap(y0 - poly_reach), result.gates[-1].x1, snap(y0 + size + poly_reach))
    else:
        y1 = snap(-gap)
        bar = Box(result.gates[0].x0, snap(y1 - size - poly_reach), result.gates[-1].x1, snap(y1 + poly_reach))
    y0 = snap(bar.y0 + poly_reach)
    for gate in result.gates:
        drawing.rect("poly", gate.x0, min(gate.y0, bar.y0), gate.x1, max(gate.y1, bar.y1))
    pitch = snap(size + rule("licon.space"))
    inner = snap(bar.width - 2 * rule("licon.poly_enclosure_one_way"))
    count = max(1, int((inner - size) / pitch + 1e-9) + 1)
    first = snap(bar.cx - (count - 1) * pitch / 2 - size / 2)
    if count == 1 and bar.width < size + 2 * rule("licon.poly_enclosure_one_way"):
        grow = snap((size + 2 * rule("licon.poly_enclosure_one_way") - bar.width) / 2 + 0.0025)
        bar = bar.grown(grow, 0)
    drawing.box("poly", bar)
    for i in range(count):
        x0 = snap(first + i * pitch)
        result.gate_licons.append(drawing.rect("licon", x0, y0, x0 + size, y0 + size))
    reach = rule("li1.licon_enclosure_one_way")
    drawing.rect("li1", result.gate_licons[0].x0 - reach, y0, result.gate_licons[-1].x1 + reach, y0 + size)
    npc = rule("npc.poly_licon_enclosure")
    drawing.rect("npc", result.gate_licons[0].x0 - npc, y0 - npc, result.gate_licons[-1].x1 + npc, y0 + size + npc)

"""c2_x1: static Muller C-element, Y = AB + Y(A + B).

Both networks follow one gate order, so each poly line is a gate of each:

    n side  h  [Y]  n  [B]  s  [A]  VGND  [A]  h  [B]  VGND  [n]  Y
    p side  k  [Y]  n  [B]  r  [A]  VPWR  [A]  k  [B]  VPWR  [n]  Y

The two A gates meet in a bar over the gate band, the two B gates in a bar above
the p network. k passes the n node and a rail contact on the two licon levels of
the p diffusion, with a jog over the bare region r. The n diffusion has room for
one licon level only, so h joins its two contacts on met1 track 0.51. The feedback
from Y to the first gate and from n to the output inverter run on met1 tracks 0.85
and 1.53, which leaves track 1.19 free over the A and B pins.
"""

from ..frame import check, diff_keepout, frame, p_ceiling, width
from ..geometry import Drawing
from ..pcells import Region, fet
from ..pcells.fet import end_length
from ..rules import rule, snap
from . import parts, pins

NAME = "c2_x1"
COLUMNS = 8


def draw():
    size = rule("licon.size")
    gate_length = rule("poly.width")
    half = gate_length / 2
    li_gap = rule("li1.space")
    li_reach = rule("li1.licon_enclosure_one_way")
    endcap = rule("poly.endcap")
    poly_reach = rule("licon.poly_enclosure")
    beside = rule("licon.gate_space")
    drawing = frame(COLUMNS)
    right = width(COLUMNS)

    # heights: one licon level in n, two in p, one in the gate band
    heights = parts.rows()
    n_bottom, n_licon, n_top = heights.n_bottom, heights.n_licon, heights.n_top
    band, p_bottom, p_low, p_high, p_top = heights.band, heights.p_bottom, heights.p_low, heights.p_high, heights.p_top
    inverter_top = p_ceiling()
    track_h, track_low, track_mid, track_high = (parts.track(k) for k in (1, 2, 3, 4))

    # gate centres, left to right
    left = diff_keepout()
    pad_gap = snap(size / 2 + li_gap + size / 2)  # a gate's li1 pad to the next li1 column
    g = [snap(left + end_length() + half)]
    n_x = snap(g[0] + pad_gap)
    jog = snap(n_x + size / 2 + li_reach + li_gap)
    a_x = snap(jog + size + li_gap + li_reach + size / 2)
    g3 = snap(a_x - size / 2 - beside - half)
    g += [snap(g3 - gate_length - rule("poly.space")), g3, snap(a_x + size / 2 + beside + half)]
    h_x = snap(g[3] + half + beside + size / 2)
    b_least = snap(h_x + size / 2 + beside + half)
    g.append(pins.aligned(b_least, size / 2, COLUMNS))
    g.append(snap(g[4] + size + 2 * poly_reach + rule("poly.space")))
    out_x = snap(g[5] + pad_gap)
    rail_x = snap((g[4] + g[5]) / 2)

    def regions(contacts, wide):
        """Region lengths and licon places from the gate centres, with contacts per region."""
        edges = [left] + [x for gate in g[:wide] for x in (snap(gate - half), snap(gate + half))]
        spots = [snap(g[0] - half - beside - size / 2), n_x, None, a_x, h_x, rail_x, out_x]
        out = []
        for index, column in enumerate(contacts):
            start = edges[2 * index]
            if index < wide:
                length = snap(edges[2 * index + 1] - start)
            else:
                length = snap(spots[index] + size / 2 + rule("licon.diff_enclosure_one_way") - start)
            licon_x = snap(spots[index] - start) if spots[index] is not None and column else None
            out.append(Region(column, length=length, licon_x=licon_x))
        return out

    # n diffusion
    n_rows = lambda *ys: [snap(y + size / 2 - n_bottom) for y in ys]
    nfet = fet("n", snap(n_top - n_bottom), 6, strap=None, regions=regions(
        [n_rows(n_licon), n_rows(n_licon), [], n_rows(n_licon), n_rows(n_licon), n_rows(n_licon), n_rows(n_licon)], 6))
    drawing.add(nfet.drawing, left, n_bottom)

    # p diffusion: the network, then the wider inverter sharing its rail region
    p_rows = lambda *ys: [snap(y + size / 2 - p_bottom) for y in ys]
    pnet = fet("p", snap(p_top - p_bottom), 5, strap=None, regions=regions(
        [p_rows(p_high), p_rows(p_low), [], p_rows(p_high), p_rows(p_low), p_rows(p_high)], 5))
    drawing.add(pnet.drawing, left, p_bottom)
    inverter_left = snap(g[5] - half - rule("poly.sd_extension"))
    pitch = snap(size + rule("licon.space"))
    pinv = fet("p", snap(inverter_top - p_bottom), 1, strap=None, regions=[
        Region([], length=rule("poly.sd_extension")),
        Region(p_rows(p_low, p_low + pitch), length=snap(out_x + size / 2 + rule("licon.diff_enclosure_one_way") - g[5] - half),
               licon_x=snap(out_x - g[5] - half)),
    ])
    drawing.add(pinv.drawing, inverter_left, p_bottom)

    # poly: each n gate joins its p gate across the band
    for x in g:
        drawing.rect("poly", x - half, n_top + endcap, x + half, p_bottom - endcap)

    # poly: the A gates meet over the band, the B gates above the p network
    drawing.rect("poly", g[2] - half, band - poly_reach, g[3] + half, band + size + poly_reach)
    a_licon = drawing.rect("licon", a_x - size / 2, band, a_x + size / 2, band + size)
    bar = snap(p_top + endcap + rule("poly.space"))
    for x in (g[1], g[4]):
        drawing.rect("poly", x - half, p_top, x + half, bar + gate_length)
    drawing.rect("poly", g[1] - half, bar, g[4] + half, bar + gate_length)
    y_licon, b_licon, inverter_licon = (parts.gate_pad(drawing, x, band) for x in (g[0], g[4], g[5]))

    # h: both contacts on met1 track 1, under the n contact's li1
    mcon = rule("mcon.size")
    first = snap(g[0] - half - beside - size / 2)
    end = snap(h_x + size / 2 + li_reach)
    drawing.rect("li1", first - size / 2 - li_reach, n_licon, first + size / 2 + li_reach, snap(track_h + mcon / 2))
    drawing.rect("li1", h_x - size / 2, n_licon - li_reach, h_x + size / 2, n_licon + size + li_reach)
    h_vias = [parts.flat_via(drawing, x, track_h) for x in (first, h_x)]
    drawing.rect("met1", h_vias[0].x0, snap(track_h - rule("met1.width") / 2), h_vias[1].x1, snap(track_h + rule("met1.width") / 2))

    # li1: k high past n, down over r, low past VPWR
    drawing.rect("li1", first - size / 2 - li_reach, p_high, jog + size, p_high + size)
    drawing.rect("li1", jog, p_low, jog + size, p_high + size)
    drawing.rect("li1", jog, p_low, end, p_low + size)

    # li1: rail contacts
    for x in (a_x, rail_x):
        parts.ground_contact(drawing, x, n_licon + size)
        parts.supply_contact(drawing, x, p_high)

    # li1: n from its n contact up to its p contact
    drawing.rect("li1", n_x - size / 2, n_licon - li_reach, n_x + size / 2, p_low + size)
    drawing.rect("li1", n_x - size / 2 - li_reach, p_low, n_x + size / 2 + li_reach, p_low + size)
    drawing.label("li1.label", "n", n_x, n_licon + size / 2)

    # li1: Y over the output contacts, out to the pin grid
    y_li = drawing.rect("li1", out_x - size / 2, n_licon - li_reach, snap(right - li_gap / 2), snap(p_low + pitch + size + li_reach))

    # li1: gate pads; Y's via stands over track 0.85, one met1 space above h's via beside it
    feedback = snap(h_vias[0].y1 + rule("met1.space") + parts.flat_via(Drawing(), 0, 0).height / 2)
    pad_y = drawing.rect("li1", y_licon.x0, snap(feedback - mcon / 2), y_licon.x1, band + size + li_reach)

    # input pins: over the gate contact, and an mcon's room on the nearest grid column and track 1.19
    a_pin, b_pin = (pins.gate_pin(drawing, licon, COLUMNS, track_mid) for licon in (a_licon, b_licon))
    pad_n = drawing.rect("li1", inverter_licon.x0, band - li_reach, inverter_licon.x1, snap(track_high + mcon / 2 + rule("met1.mcon_enclosure")))

    # met1: Y back to its gate, n on to the inverter, which leaves track 1.19 free
    y_pad = parts.flat_via(drawing, pad_y.cx, feedback)
    y_wire = parts.met1_wire(drawing, track_low, (out_x,))
    drawing.rect("met1", y_pad.x0, y_wire.y0, y_wire.x1, y_wire.y1)
    parts.met1_wire(drawing, track_high, (n_x, pad_n.cx))

    parts.implants(drawing, COLUMNS, heights)

    pins.signal(drawing, "A", a_pin, COLUMNS)
    pins.signal(drawing, "B", b_pin, COLUMNS)
    pins.signal(drawing, "Y", y_li, COLUMNS)
    return check(drawing, COLUMNS)

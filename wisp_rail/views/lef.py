"""LEF abstracts written from a drawn cell: pins from its pin shapes, obstructions from the rest of its metal."""

import gdstk

from ..frame import HEIGHT, NWELL_Y, SITE
from ..rules import METALS, snap

USES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}


class AbstractError(ValueError):
    pass


def _polygons(boxes):
    return [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes]


def _shape(polygon):
    points = [(snap(x), snap(y)) for x, y in polygon.points]
    xs, ys = sorted({x for x, _ in points}), sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {xs[0]:.3f} {ys[0]:.3f} {xs[1]:.3f} {ys[1]:.3f} ;"
    return "POLYGON " + " ".join(f"{x:.3f} {y:.3f}" for x, y in points) + " ;"


def _pin_shapes(drawing, name):
    """The pin rectangles, on any metal, that hold a label of name."""
    found = {}
    for label in drawing.labels:
        if label.text != name or not label.layer.endswith(".label"):
            continue
        metal = label.layer.split(".")[0]
        if metal not in METALS:
            continue
        for box in drawing.on(f"{metal}.pin"):
            if box.contains(label.x, label.y):
                found.setdefault(metal, []).append(box)
    return found


def abstract(name, drawing, cell, width):
    lines = [
        f"# {name}: written by `python -m wisp_rail lef` from the drawn cell; edit the layout, not this",
        'VERSION 5.7 ;',
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS CORE ;",
        f"  FOREIGN {name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {width:.3f} BY {HEIGHT:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    pinned = {metal: [] for metal in METALS}
    for port in cell.ports:
        lines.append(f"  PIN {port}")
        if port in USES:
            lines.append("    DIRECTION INOUT ;")
            lines.append(f"    USE {USES[port]} ;")
        else:
            lines.append(f"    DIRECTION {'INPUT' if port in cell.inputs else 'OUTPUT'} ;")
            lines.append("    USE SIGNAL ;")
        shapes = _pin_shapes(drawing, port)
        if port in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        if port == "VPB":
            lines.append("      LAYER nwell ;")
            lines.append(f"        RECT {-0.19:.3f} {NWELL_Y[0]:.3f} {width + 0.19:.3f} {NWELL_Y[1]:.3f} ;")
        elif port == "VNB":
            lines.append("      LAYER pwell ;")
            lines.append(f"        RECT 0.000 0.000 {width:.3f} {NWELL_Y[0]:.3f} ;")
        elif not shapes:
            raise AbstractError(f"{name}: port {port} has no labelled pin shape")
        for metal, boxes in shapes.items():
            lines.append(f"      LAYER {metal} ;")
            for polygon in gdstk.boolean(_polygons(boxes), [], "or"):
                lines.append(f"        {_shape(polygon)}")
            pinned[metal] += boxes
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal in METALS:
        rest = gdstk.boolean(_polygons(drawing.on(metal)), _polygons(pinned[metal]), "not")
        if rest:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_shape(polygon)}" for polygon in sorted(rest, key=lambda p: tuple(p.bounding_box()[0]))]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

"""Rectangles on named layers, in um on the 0.005 um grid."""

from collections import defaultdict
from dataclasses import dataclass

import gdstk

from .rules import GRID, LAYERS, on_grid, snap


class GridError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return round((self.x0 + self.x1) / 2, 6)

    @property
    def cy(self):
        return round((self.y0 + self.y1) / 2, 6)

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def contains(self, x, y):
        return self.x0 <= x <= self.x1 and self.y0 <= y <= self.y1


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: float
    y: float


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"no layer {layer}")
        for value in (x0, y0, x1, y1):
            if not on_grid(value):
                raise GridError(f"{layer} edge {value} is off the {GRID} um grid")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise GridError(f"{layer} box ({x0}, {y0}; {x1}, {y1}) has no area")
        box = Box(x0, y0, x1, y1)
        self.shapes[layer].append(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        self.labels.append(Label(layer, text, snap(x), snap(y)))

    def add(self, other, dx=0.0, dy=0.0):
        for layer, boxes in other.shapes.items():
            for box in boxes:
                self.box(layer, box.moved(dx, dy))
        for label in other.labels:
            self.label(label.layer, label.text, label.x + dx, label.y + dy)
        return self

    def overlaps(self, first, second):
        """Boxes where a box of one layer overlaps a box of the other."""
        found = set()
        for a in self.on(first):
            for b in self.on(second):
                box = Box(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))
                if box.x1 > box.x0 and box.y1 > box.y0:
                    found.add(box)
        return sorted(found, key=lambda box: (box.x0, box.y0))

    def on(self, layer):
        return list(self.shapes.get(layer, []))

    def extent(self, layer=None):
        boxes = self.on(layer) if layer else [box for boxes in self.shapes.values() for box in boxes]
        if not boxes:
            return None
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, boxes in sorted(self.shapes.items()):
            number, datatype = LAYERS[layer]
            polygons = [gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=number, datatype=datatype) for b in boxes]
            merged = gdstk.boolean(polygons, [], "or", precision=1e-4, layer=number, datatype=datatype)
            cell.add(*merged)
        for label in self.labels:
            number, datatype = LAYERS[label.layer]
            cell.add(gdstk.Label(label.text, (label.x, label.y), layer=number, texttype=datatype))
        return cell


def write_gds(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path

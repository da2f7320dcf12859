"""Rectangles, wires and via stacks on the SG13G2 metal stack, every vertex on the 5 nm grid."""

import math

import gdstk

from cestune import layers

GRID = 0.005

STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

MIN_WIDTH = {
    "Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
    "TopMetal1": 1.64, "TopMetal2": 2.0,
}


class Cut:
    def __init__(self, layer, size, space, below, above):
        self.layer = layer
        self.size = size
        self.space = space
        self.below = below
        self.above = above


# via arrays keep the larger array spacing (V1.b1, Vn.b1) and the end-of-line enclosure on every side
CUTS = {
    "Metal1": Cut(layers.VIA1, 0.19, 0.29, 0.05, 0.05),
    "Metal2": Cut(layers.VIA2, 0.19, 0.29, 0.05, 0.05),
    "Metal3": Cut(layers.VIA3, 0.19, 0.29, 0.05, 0.05),
    "Metal4": Cut(layers.VIA4, 0.19, 0.29, 0.05, 0.05),
    "Metal5": Cut(layers.TOPVIA1, 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": Cut(layers.TOPVIA2, 0.9, 1.06, 0.5, 0.5),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def width(self):
        return round(self.x1 - self.x0, 3)

    @property
    def height(self):
        return round(self.y1 - self.y0, 3)

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def around(x, y, width, height=None):
    height = width if height is None else height
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def drawing(metal):
    return layers.METALS[metal][0]


def rect(cell, layer, box):
    cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
    return box


def wire(cell, metal, points, width):
    """A Manhattan wire through points, each segment a rectangle reaching half the width past its ends."""
    half = snap(width / 2)
    if abs(half * 2 - width) > 1e-9:
        raise ValueError(f"wire width {width} is not an even number of grid steps")
    if width < MIN_WIDTH[metal] - 1e-9:
        raise ValueError(f"{metal} wire of {width} um is below the minimum width")
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-9 and abs(ya - yb) > 1e-9:
            raise ValueError(f"wire segment {(xa, ya)} to {(xb, yb)} is not Manhattan")
        box = Box(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
        boxes.append(rect(cell, drawing(metal), box))
    return boxes


def cut_array(cell, cut, box):
    """Fill box, already shrunk by the enclosures, with a centred array of cuts; returns the count."""
    pitch = cut.size + cut.space
    columns = int(math.floor((box.width - cut.size) / pitch + 1e-9)) + 1
    rows = int(math.floor((box.height - cut.size) / pitch + 1e-9)) + 1
    if box.width < cut.size - 1e-9 or box.height < cut.size - 1e-9:
        raise ValueError(f"no room for a {cut.size} um cut in {box}")
    x_start = snap_down(box.x0 + (box.width - (columns * cut.size + (columns - 1) * cut.space)) / 2)
    y_start = snap_down(box.y0 + (box.height - (rows * cut.size + (rows - 1) * cut.space)) / 2)
    for i in range(columns):
        for j in range(rows):
            x = round(x_start + i * pitch, 3)
            y = round(y_start + j * pitch, 3)
            rect(cell, cut.layer, Box(x, y, x + cut.size, y + cut.size))
    return columns * rows


def stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, joined by cut arrays."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low > high:
        low, high = high, low
    for level in STACK[low:high + 1]:
        if min(box.width, box.height) < MIN_WIDTH[level] - 1e-9:
            raise ValueError(f"via stack {box} is narrower than the minimum {level} width")
        rect(cell, drawing(level), box)
    for level in STACK[low:high]:
        cut = CUTS[level]
        margin = max(cut.below, cut.above)
        cut_array(cell, cut, box.grown(-margin))
    return box


def label(cell, metal, text, x, y):
    layer = layers.METALS[metal][2]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

"""Reads an inductor2 spiral back from drawn shapes, the way the kit's LVS deck derives its parameters.

Turns are the separate merged TopMetal2 pieces inside the marker. Width and space are the smallest
projected TopMetal2 width and space. d is the length of the core's extent edge opposite the pins, less
2 (n - 1) s and 2 n w. A short between turns shows up in the TopMetal1 crossings: every crossing must join
two different pieces through TopVia2, and the pieces and crossings must form one chain.
"""

import pathlib
from dataclasses import dataclass, field

import klayout.db as db

from cestune import layers

# The deck passes min_projection 10 to Region#width_check as an integer, which KLayout takes in database
# units, so any facing pair of edges counts. Keep it that way to read what the deck reads.
MIN_PROJECTION_DBU = 10
# vias closer than this belong to one array
VIA_CLUSTER_UM = 1.2


@dataclass
class SpiralReading:
    w: float
    s: float
    d: float
    turns: int
    shorted: bool
    crossings: int
    pins: dict
    marker_box: tuple
    reasons: list = field(default_factory=list)

    def spice_parameters(self):
        """Instance parameters of inductor2 as the kit's deck reports them (metres with the u suffix)."""
        return f"w={format_um(self.w)}u s={format_um(self.s)}u d={format_um(self.d)}u nr_r={self.turns}"


def format_um(value):
    return f"{round(value, 3):g}"


def to_layout(source, cell_name):
    """A klayout layout and its top cell from a klayout.db.Layout, a gdstk library or cell, or a GDS path."""
    if isinstance(source, db.Layout):
        layout = source
    elif isinstance(source, (str, pathlib.Path)):
        path = pathlib.Path(source)
        if not path.is_file():
            raise ValueError(f"no layout file {path}")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"unreadable layout {path}: {error}") from error
    elif hasattr(source, "get_polygons") and hasattr(source, "name"):
        layout = from_gdstk_cell(source)
    elif hasattr(source, "cells") and hasattr(source, "top_level"):
        cells = [cell for cell in source.cells if getattr(cell, "name", None) == cell_name]
        if not cells:
            raise ValueError(f"no cell {cell_name!r} in the library")
        layout = from_gdstk_cell(cells[0])
    else:
        raise ValueError(f"cannot read a spiral from {type(source).__name__}")

    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"no cell {cell_name!r} in the layout")
    return layout, cell


def from_gdstk_cell(cell):
    """Flattened copy of the layers the reader needs, in a klayout layout with a 1 nm database unit."""
    layout = db.Layout()
    layout.dbu = 0.001
    target = layout.create_cell(cell.name)
    wanted = [layers.IND, layers.IND_PIN, layers.TOPMETAL1, layers.TOPMETAL2, layers.TOPVIA2]
    for layer, datatype in wanted:
        index = layout.layer(layer, datatype)
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            points = [db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]
            target.shapes(index).insert(db.Polygon(points))
    index = layout.layer(*layers.IND_LABEL)
    for label in cell.get_labels(layer=layers.IND_LABEL[0], texttype=layers.IND_LABEL[1]):
        x, y = label.origin
        target.shapes(index).insert(db.Text(label.text, db.Trans(round(x * 1000), round(y * 1000))))
    return layout


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, text.x, text.y))
        iterator.next()
    return found


def read_spirals(source, cell_name):
    """One reading for every inductor marker in the cell."""
    layout, cell = to_layout(source, cell_name)
    markers = region(layout, cell, layers.IND).merged()
    if markers.is_empty():
        raise ValueError(f"no inductor marker (IND {layers.IND[0]}/{layers.IND[1]}) in {cell_name!r}")
    return [read_marker(layout, cell, db.Region(polygon)) for polygon in markers.each()]


def read_spiral(source, cell_name, marker=None):
    """The reading of one spiral. With several markers in the cell, marker selects one by index."""
    readings = read_spirals(source, cell_name)
    if marker is None:
        if len(readings) != 1:
            raise ValueError(f"{cell_name!r} holds {len(readings)} inductor markers; choose one")
        return readings[0]
    return readings[marker]


def read_marker(layout, cell, marker):
    dbu = layout.dbu
    topmetal2 = region(layout, cell, layers.TOPMETAL2) & marker
    topmetal1 = region(layout, cell, layers.TOPMETAL1) & marker
    vias = region(layout, cell, layers.TOPVIA2) & marker
    if topmetal2.is_empty():
        raise ValueError("no TopMetal2 inside the inductor marker")

    pieces = list(topmetal2.merged().each())
    turns = len(pieces)
    longest = max(edge.length() for edge in marker.edges().each())

    widths = [pair.distance() for pair in topmetal2.merged().width_check(
        longest, metrics=db.Metrics.Projection, min_projection=MIN_PROJECTION_DBU).each()]
    widths = [value for value in widths if value > 0]
    if not widths:
        raise ValueError("no TopMetal2 width can be measured inside the marker")
    width = min(widths) * dbu

    spaces = [pair.distance() for pair in topmetal2.merged().space_check(
        longest, metrics=db.Metrics.Projection).each()]
    spaces = [value for value in spaces if value > 0]
    space = min(spaces) * dbu if spaces else 0.0
    if turns > 1 and space <= 0:
        raise ValueError("no space between the TopMetal2 turns")

    # pin boxes on the core at the marker's edge
    core = (topmetal2 + topmetal1).merged()
    pin_boxes = (region(layout, cell, layers.IND_PIN) & core).interacting(marker.edges())
    if pin_boxes.is_empty():
        raise ValueError("no inductor pin box (IND pin 27/2) on the spiral at the marker's edge")
    extent = db.Region(core.bbox()).edges()
    excluded = extent.interacting(pin_boxes)
    opposite = extent.not_interacting(excluded)
    diameter = opposite.length() * dbu - 2 * (turns - 1) * space - 2 * turns * width
    if diameter <= 0:
        raise ValueError(f"unreadable spiral: the derived inner diameter is {diameter:.3f} um")

    pins = {}
    for name, x, y in texts(layout, cell, layers.IND_LABEL):
        point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if not (pin_boxes & point).is_empty() or not pin_boxes.interacting(point).is_empty():
            pins[name.upper()] = (x * dbu, y * dbu)

    crossings, reasons = crossing_graph(pieces, topmetal1, vias, dbu)
    box = marker.bbox()
    return SpiralReading(
        w=width,
        s=space,
        d=diameter,
        turns=turns,
        shorted=bool(reasons),
        crossings=crossings,
        pins=pins,
        marker_box=((box.left * dbu, box.bottom * dbu), (box.right * dbu, box.top * dbu)),
        reasons=reasons,
    )


def crossing_graph(pieces, topmetal1, vias, dbu):
    """Count the crossings and list every sign of a short between turns."""
    reasons = []
    piece_regions = [db.Region(piece) for piece in pieces]
    for index, piece in enumerate(pieces):
        if piece.holes() > 0:
            reasons.append(f"TopMetal2 piece {index} is a closed ring")

    grow = round(VIA_CLUSTER_UM / 2 / dbu)
    edges = []
    for strap in topmetal1.merged().each():
        strap_vias = vias & db.Region(strap)
        landings = []
        for cluster in strap_vias.sized(grow).merged().each():
            members = strap_vias.interacting(db.Region(cluster))
            landed = {index for index, piece in enumerate(piece_regions) if not (members & piece).is_empty()}
            landings.append(landed)
        touched = set().union(*landings) if landings else set()
        if len(landings) >= 2 and len(touched) == 1:
            reasons.append("a crossing lands both ends on one TopMetal2 piece")
        elif len(touched) == 2:
            edges.append(tuple(sorted(touched)))
        elif len(touched) > 2:
            reasons.append(f"a TopMetal1 piece joins {len(touched)} TopMetal2 pieces")

    if len(set(edges)) != len(edges):
        reasons.append("two crossings join the same pair of TopMetal2 pieces")
    if len(edges) != len(pieces) - 1:
        reasons.append(f"{len(edges)} crossings for {len(pieces)} TopMetal2 pieces")
    elif not connected(len(pieces), edges):
        reasons.append("the crossings do not chain all TopMetal2 pieces")
    return len(edges), reasons


def connected(count, edges):
    parent = list(range(count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[root(a)] = root(b)
    return len({root(node) for node in range(count)}) == 1

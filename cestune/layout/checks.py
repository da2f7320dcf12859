"""The project's own layout checks: guard rings around the HBTs and grounded shields under the spirals."""

import argparse
import pathlib
import sys

import gdstk
import numpy

from cestune import layers

TRANS = (26, 0)
CONNECTED = [
    ("Metal1", layers.VIA1),
    ("Metal2", layers.VIA2),
    ("Metal3", layers.VIA3),
    ("Metal4", layers.VIA4),
    ("Metal5", layers.TOPVIA1),
    ("TopMetal1", layers.TOPVIA2),
    ("TopMetal2", None),
]
# share of the spiral's outline that its Metal1 shield must cover
SHIELD_COVERAGE = 0.4
MINIMUM_CONTACTS = 4
# polygons closer than this are one piece of metal (well below the 5 nm grid)
TOUCH = 0.001


class CheckError(RuntimeError):
    pass


def command(prog, description, label, check, argv=None):
    """Command line of a layout check: a line per problem, then pass or fail; exit 0, 1, or 2 when it cannot check."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds)
    except CheckError as error:
        print(f"{label}: cannot check: {error}")
        print("fail")
        return 2
    for problem in problems:
        print(f"{label}: {problem}")
    print("fail" if problems else "pass")
    return 1 if problems else 0


def load(source):
    """A flattened copy of the top cell of a GDS file, or of a gdstk cell."""
    if isinstance(source, gdstk.Cell):
        cell = source.copy(source.name + "_checked")
        return cell.flatten()
    path = pathlib.Path(source)
    if not path.is_file():
        raise CheckError(f"{path}: no such layout")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:
        raise CheckError(f"{path}: not a readable GDS file ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return tops[0].copy(tops[0].name).flatten()


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def overlapping(first, second):
    (x0, y0), (x1, y1) = first.bounding_box()
    (a0, b0), (a1, b1) = second.bounding_box()
    if a0 > x1 or a1 < x0 or b0 > y1 or b1 < y0:
        return False
    return area(gdstk.boolean(first, second, "and")) > 0


def touching_groups(polygons):
    """Group polygons that overlap or share an edge; gdstk returns a region with holes in several pieces."""
    grown = [merge(gdstk.offset(polygon, TOUCH)) for polygon in polygons]
    parent = list(range(len(polygons)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for i in range(len(polygons)):
        for j in range(i + 1, len(polygons)):
            if find(i) != find(j) and any(overlapping(a, polygons[j]) for a in grown[i]):
                parent[find(i)] = find(j)
    groups = {}
    for k in range(len(polygons)):
        groups.setdefault(find(k), []).append(polygons[k])
    return list(groups.values())


def enclosed_regions(rings):
    """The regions that the polygons of rings enclose completely, each as a list of polygons."""
    (x0, y0), (x1, y1) = numpy.min([p.bounding_box()[0] for p in rings], axis=0), numpy.max([p.bounding_box()[1] for p in rings], axis=0)
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))
    regions = []
    for group in touching_groups(gdstk.boolean(frame, rings, "not")):
        touches_frame = False
        for piece in group:
            (a0, b0), (a1, b1) = piece.bounding_box()
            if a0 < x0 - 0.5 or b0 < y0 - 0.5 or a1 > x1 + 0.5 or b1 > y1 + 0.5:
                touches_frame = True
        if not touches_frame:
            regions.append(group)
    return regions


def within(polygon, region):
    """polygon lies in region (a list of touching pieces) when its area is all covered by them."""
    return area(gdstk.boolean(polygon, region, "not")) < 1e-9


class Nets:
    """Connectivity of the metals and vias of a flat cell, with TopMetal1 and TopMetal2 cut at inductor markers."""

    def __init__(self, cell):
        markers = shapes(cell, layers.IND)
        self.pieces = []
        self.parent = []
        self.layer_pieces = {}
        for metal, _ in CONNECTED:
            drawn = shapes(cell, layers.METALS[metal][0])
            if metal in ("TopMetal1", "TopMetal2") and markers and drawn:
                drawn = gdstk.boolean(drawn, markers, "not")
            indices = []
            for group in touching_groups(merge(drawn)):
                first = len(self.pieces)
                for polygon in group:
                    indices.append(len(self.pieces))
                    self.pieces.append((metal, polygon))
                    self.parent.append(first)
            self.layer_pieces[metal] = indices

        for (metal, via), (upper, _) in zip(CONNECTED, CONNECTED[1:]):
            cuts = shapes(cell, via)
            if not cuts:
                continue
            centres = [tuple(numpy.mean(cut.points, axis=0)) for cut in cuts]
            below = self.owners(centres, metal)
            above = self.owners(centres, upper)
            for low, high in zip(below, above):
                if low is not None and high is not None:
                    self.join(low, high)

        self.names = {}
        for metal, _ in CONNECTED:
            label_layer = layers.METALS[metal][2]
            texts = [text for text in cell.labels if (text.layer, text.texttype) == label_layer]
            for text, owner in zip(texts, self.owners([text.origin for text in texts], metal)):
                if owner is not None:
                    self.names.setdefault(self.find(owner), set()).add(text.text)

    def owners(self, points, metal):
        result = [None] * len(points)
        if not points:
            return result
        for index in self.layer_pieces[metal]:
            hits = gdstk.inside(points, [self.pieces[index][1]])
            for k, hit in enumerate(hits):
                if hit and result[k] is None:
                    result[k] = index
        return result

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def net_names(self, metal, polygon):
        """Labels of every net that a piece of metal (given by any polygon inside it) belongs to."""
        found = set()
        (x0, y0), (x1, y1) = polygon.bounding_box()
        for index in self.layer_pieces[metal]:
            piece = self.pieces[index][1]
            (a0, b0), (a1, b1) = piece.bounding_box()
            if a0 > x1 or a1 < x0 or b0 > y1 or b1 < y0:
                continue
            if area(gdstk.boolean(piece, polygon, "and")) > 0:
                found |= self.names.get(self.find(index), set())
        return found


def guard_ring_problems(cell, nets=None, ground="gnd"):
    """Every HBT must sit inside a closed ring of Activ, pSD, contacts and Metal1 that is tied to ground."""
    hbts = shapes(cell, TRANS)
    if not hbts:
        raise CheckError(f"{cell.name}: no npn13G2 (no shape on layer {TRANS}), nothing to check")
    nets = nets or Nets(cell)

    activ = merge(shapes(cell, layers.ACTIV))
    psd = merge(shapes(cell, layers.PSD))
    metal = merge(shapes(cell, layers.METAL1))
    tie = gdstk.boolean(gdstk.boolean(activ, psd, "and"), metal, "and")
    contacts = shapes(cell, layers.CONT)
    centres = [tuple(numpy.mean(contact.points, axis=0)) for contact in contacts]

    problems = []
    if not tie:
        return [f"npn13G2 at {hbt.bounding_box()[0]} is not inside a closed ptap ring" for hbt in hbts]
    closed = []
    for ring in touching_groups(tie):
        regions = enclosed_regions(ring)
        if not regions:
            continue
        count = int(numpy.sum(gdstk.inside(centres, ring))) if centres else 0
        grounded = any(ground in nets.net_names("Metal1", piece) for piece in ring)
        closed.append((regions, count, grounded))

    for hbt in hbts:
        (x0, y0), _ = hbt.bounding_box()
        where = f"npn13G2 at ({x0:.3f}, {y0:.3f})"
        around = [entry for entry in closed if any(within(hbt, region) for region in entry[0])]
        if not around:
            problems.append(f"{where} is not inside a closed ptap ring")
            continue

        # Count contacts on the grounded rings alone when there are any: a floating ring with a full row
        # does not make up for too few contacts on a grounded ring around the same HBT.
        grounded_counts = [count for _, count, grounded in around if grounded]
        if max(grounded_counts or [count for _, count, _ in around]) < MINIMUM_CONTACTS:
            problems.append(f"{where}: its ring has fewer than {MINIMUM_CONTACTS} contacts")
        if not grounded_counts:
            problems.append(f"{where}: its ring is not tied to {ground}")
    return problems


def shield_problems(cell, nets=None, ground="gnd"):
    """Every inductor marker must hold a Metal1 shield under its spiral, and the shield must be on ground."""
    markers = shapes(cell, layers.IND)
    if not markers:
        raise CheckError(f"{cell.name}: no inductor marker (layer {layers.IND}), nothing to check")
    nets = nets or Nets(cell)

    problems = []
    for marker in markers:
        (x0, y0), (x1, y1) = marker.bounding_box()
        where = f"spiral in the marker at ({x0:.3f}, {y0:.3f})"
        turns = gdstk.boolean(shapes(cell, layers.TOPMETAL2), marker, "and")
        if not turns:
            problems.append(f"{where} has no TopMetal2 turns")
            continue
        outline = merge([gdstk.Polygon(ring_hull(turns))])
        shield = gdstk.boolean(shapes(cell, layers.METAL1), outline, "and")
        coverage = area(shield) / area(outline)
        if coverage < SHIELD_COVERAGE:
            problems.append(f"{where}: Metal1 covers {coverage:.0%} of the spiral, below {SHIELD_COVERAGE:.0%}")
            continue
        names = set()
        for piece in shield:
            names |= nets.net_names("Metal1", piece)
        if ground not in names:
            problems.append(f"{where}: its shield is not tied to {ground}")
    return problems


def ring_hull(polygons):
    """Convex hull of the vertices of polygons (the spiral's outline)."""
    points = numpy.concatenate([p.points for p in polygons])
    points = numpy.unique(points, axis=0)
    points = points[numpy.lexsort((points[:, 1], points[:, 0]))]

    def cross(o, a, b):
        return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and cross(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(tuple(point))
    for point in points[::-1]:
        while len(upper) >= 2 and cross(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(tuple(point))
    return lower[:-1] + upper[:-1]


def check(source):
    """Run both checks on a layout; returns the list of problems (empty when it passes)."""
    cell = load(source)
    nets = Nets(cell)
    return guard_ring_problems(cell, nets) + shield_problems(cell, nets)


def main(argv=None):
    return command("python3 -m cestune.layout.checks", "guard-ring and shield check of a layout",
                   "guard ring and shield", check, argv)


if __name__ == "__main__":
    sys.exit(main())

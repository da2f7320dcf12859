"""The project's own substrate-tie check (LU.b of the kit's layout rules)."""

import math
import sys
from dataclasses import dataclass

import gdstk

from cestune import layers
from cestune.layout.checks import CheckError, command, load, merge, shapes, touching_groups

LIMIT = 20.0

# LU.b works on the derived layers of the layout rules: N+Activ is Activ AND nSD with
# nSD = NOT (pSD OR nSD:block) OR nSD:drawing, and PWell = NOT (NWell OR PWell:block) OR PWell:drawing.
# The collector contact of an npn13G2 is Activ outside its pSD and nSD:block, so it is N+Activ in PWell
# and is held to LU.b like any other N+ area. The substrate ring that the npn13G2 PCell draws is a tie only
# where a contact joins it to Metal1, which the PCell itself does not draw.
NSD_DRAWING = (7, 0)
NSD_BLOCK = (7, 21)
PWELL_DRAWING = (46, 0)

# Grow the ties by half a grid step beyond the limit, so that an edge exactly 20 um away is not
# reported through the rounding of the grown outline.
HALF_GRID = 0.0005
CIRCLE_POINTS = 2000
PRECISION = 1e-4
# pieces smaller than this are rounding left-overs of the booleans
SLIVER = 1e-6
RESOLUTION = 0.001


@dataclass(frozen=True)
class Problem:
    distance: float
    x: float
    y: float

    def __str__(self):
        if math.isinf(self.distance):
            return f"N+Activ at ({self.x:.3f}, {self.y:.3f}) has no substrate tie contacted to Metal1 (LU.b)"
        return (f"N+Activ at ({self.x:.3f}, {self.y:.3f}) lies {self.distance:.3f} um from the nearest substrate "
                f"tie, above {LIMIT:g} um (LU.b)")


def derived(cell):
    """N+Activ in PWell and the substrate ties of a flat cell, as lists of polygons."""
    everything = cell.bounding_box()
    if everything is None:
        raise CheckError(f"{cell.name}: empty layout, nothing to check")
    (x0, y0), (x1, y1) = everything
    frame = gdstk.rectangle((x0 - 1, y0 - 1), (x1 + 1, y1 + 1))

    def layer(pair):
        return merge(shapes(cell, pair))

    activ = layer(layers.ACTIV)
    psd = layer(layers.PSD)
    pwell = gdstk.boolean(frame, layer(layers.NWELL) + layer(layers.PWELL_BLOCK), "not")
    pwell = merge(pwell + layer(PWELL_DRAWING))
    nsd = gdstk.boolean(frame, psd + layer(NSD_BLOCK), "not")
    nsd = merge(nsd + layer(NSD_DRAWING))

    n_active = gdstk.boolean(gdstk.boolean(activ, nsd, "and"), pwell, "and")
    p_active = gdstk.boolean(gdstk.boolean(activ, psd, "and"), pwell, "and")

    metal = layer(layers.METAL1)
    centres = [tuple(contact.points.mean(axis=0)) for contact in shapes(cell, layers.CONT)]
    if centres and metal:
        contacted = [point for point, hit in zip(centres, gdstk.inside(centres, metal)) if hit]
    else:
        contacted = []

    ties = []
    if contacted and p_active:
        for group in touching_groups(p_active):
            if any(gdstk.inside(contacted, group)):
                ties += group
    return n_active, ties


def beyond(polygons, ties, distance):
    """The parts of polygons farther than distance from every tie."""
    reach = gdstk.offset(ties, distance, join="round", tolerance=CIRCLE_POINTS, precision=PRECISION,
                         use_union=True)
    return [piece for piece in gdstk.boolean(polygons, reach, "not", precision=PRECISION) if piece.area() > SLIVER]


def farthest(piece, ties):
    """Distance from ties to the farthest point of piece, and that point, by bisection on the grown ties."""
    (x0, y0), (x1, y1) = piece[0].bounding_box()
    for polygon in piece[1:] + ties:
        (a0, b0), (a1, b1) = polygon.bounding_box()
        x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
    low, high = LIMIT, LIMIT + math.hypot(x1 - x0, y1 - y0)
    left = beyond(piece, ties, low)
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        found = beyond(piece, ties, middle)
        if found:
            low, left = middle, found
        else:
            high = middle
    (a0, b0), (a1, b1) = left[0].bounding_box()
    return (low + high) / 2, ((a0 + a1) / 2, (b0 + b1) / 2)


def tie_problems(cell):
    n_active, ties = derived(cell)
    if not n_active:
        raise CheckError(f"{cell.name}: no N+Activ in PWell, nothing to check")

    problems = []
    for piece in touching_groups(n_active):
        if not ties:
            (x0, y0), _ = piece[0].bounding_box()
            problems.append(Problem(math.inf, x0, y0))
            continue
        if not beyond(piece, ties, LIMIT + HALF_GRID):
            continue
        distance, (x, y) = farthest(piece, ties)
        problems.append(Problem(distance, x, y))
    return sorted(problems, key=lambda p: (-p.distance, p.y, p.x))


def check(source):
    return tie_problems(load(source))


def main(argv=None):
    return command("python3 -m cestune.layout.substrate_ties", "substrate-tie (LU.b) check of a layout", "substrate ties", check, argv)


if __name__ == "__main__":
    sys.exit(main())

"""The closed ptap guard ring: Activ, pSD, one row of contacts and Metal1, tied to gnd."""

import math

from cestune import layers
from cestune.layout.route import Box, rect, snap

ACTIV_WIDTH = 0.8
PSD_MARGIN = 0.2
CONT = 0.16
CONT_SPACE = 0.2
# Metal1 is drawn wider than the Activ so that straps from inside and outside land on it
METAL_WIDTH = 1.2


def sides(inner, width):
    """Four rectangles of a ring of width around inner, overlapping in the corners."""
    outer = inner.grown(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def contact_row(cell, start, stop, fixed, horizontal):
    pitch = CONT + CONT_SPACE
    count = int(math.floor((stop - start - CONT) / pitch + 1e-9)) + 1
    offset = snap((stop - start - (count * CONT + (count - 1) * CONT_SPACE)) / 2)
    for i in range(count):
        low = round(start + offset + i * pitch, 3)
        if horizontal:
            rect(cell, layers.CONT, Box(low, fixed - CONT / 2, low + CONT, fixed + CONT / 2))
        else:
            rect(cell, layers.CONT, Box(fixed - CONT / 2, low, fixed + CONT / 2, low + CONT))


def draw(cell, inner):
    """Draw a ring whose Activ starts at the edge of inner; returns the outer box of its Metal1."""
    for box in sides(inner, ACTIV_WIDTH):
        rect(cell, layers.ACTIV, box)
    for box in sides(inner.grown(-PSD_MARGIN), ACTIV_WIDTH + 2 * PSD_MARGIN):
        rect(cell, layers.PSD, box)
    metal_inner = inner.grown(-(METAL_WIDTH - ACTIV_WIDTH) / 2)
    for box in sides(metal_inner, METAL_WIDTH):
        rect(cell, layers.METAL1, box)

    # contacts along the middle of the Activ, clear of the corner squares
    middle = ACTIV_WIDTH / 2
    corner_clear = ACTIV_WIDTH + CONT_SPACE
    contact_row(cell, inner.x0 - ACTIV_WIDTH + corner_clear, inner.x1 + ACTIV_WIDTH - corner_clear, inner.y0 - middle, True)
    contact_row(cell, inner.x0 - ACTIV_WIDTH + corner_clear, inner.x1 + ACTIV_WIDTH - corner_clear, inner.y1 + middle, True)
    contact_row(cell, inner.y0 + CONT_SPACE, inner.y1 - CONT_SPACE, inner.x0 - middle, False)
    contact_row(cell, inner.y0 + CONT_SPACE, inner.y1 - CONT_SPACE, inner.x1 + middle, False)
    return metal_inner.grown(METAL_WIDTH)

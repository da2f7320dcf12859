"""Octagonal spiral in the topology of the kit's inductor2, with a patterned Metal1 ground shield.

Every turn is a TopMetal2 ring with one gap on its bottom side. Adjacent turns are joined across the gaps by
TopMetal1 crossings through TopVia2 arrays, so the kit's LVS deck counts one TopMetal2 piece a turn. The inner
lead (LA) runs out on TopMetal1 under the outer turns and the outer lead (LB) is the outermost ring's own
TopMetal2. Both leads end 1 um outside the inductor marker, where the cell above connects to them.

All lengths are in micrometres. Internally everything is in integer nanometres on the 5 nm grid, and every
45 degree line has an offset that is a multiple of 10 nm, so that all intersections stay on the grid.
"""

import math
from dataclasses import dataclass, field

import gdstk

from cestune import layers

GRID = 5
SQRT2 = math.sqrt(2.0)

# fill blockers, substrate block and extraction blocker over the marker, as the kit's inductor PCell draws them
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
NORCX = (148, 0)

# SG13G2 layout rules (TopVia2, TopMetal1, TopMetal2 and slits), in nm
VIA_SIZE = 900
VIA_SPACE = 1060
VIA_ENCLOSURE = 500
TOPMETAL1_SPACE = 1640
TOPMETAL2_WIDTH = 2000
TOPMETAL2_SPACE = 2000
MAXIMUM_WIDTH_WITHOUT_SLIT = 30000
# GFil.i, the largest side of the GatPoly:nofill bounding box that the marker carries
MAXIMUM_NOFILL_SIDE = 400000

# shield and marker, in nm
MARKER_MARGIN = 10000
LEAD_OUTSIDE = 1000
SHIELD_OVERHANG = 5000
FRAME_WIDTH = 3000
FINGER_WIDTH = 1500
SLOT_WIDTH = 1000
TIE_WIDTH = 3000


@dataclass
class Pin:
    name: str
    position: tuple
    layer: tuple
    box: tuple


@dataclass
class Spiral:
    cell: gdstk.Cell
    w: float
    s: float
    d: float
    turns: int
    pins: dict
    extent: tuple
    marker: list
    shield_tie: Pin = None
    crossings: int = 0
    metal_layers: dict = field(default_factory=dict)
    turn_apothems: list = field(default_factory=list)


def to_nm(value, name, step=GRID):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"spiral {name} must be a number of micrometres, got {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm % step:
        raise ValueError(f"spiral {name} = {value} um is not on the {step} nm grid")
    return nm


def snap_up(value, step):
    return int(math.ceil(value / step - 1e-9)) * step


def snap_down(value, step):
    return int(math.floor(value / step + 1e-9)) * step


def octagon(apothem, diagonal):
    """Octagon with axis sides at +-apothem and diagonal sides on |x| + |y| = diagonal, counter-clockwise."""
    a, f = apothem, diagonal - apothem
    return [(f, -a), (a, -f), (a, f), (f, a), (-f, a), (-a, f), (-a, -f), (-f, -a)]


def ring_with_gap(inner, outer, gap_left, gap_right):
    """A turn: the band between two octagons, open on its bottom side between gap_left and gap_right."""
    (ai, ci), (ao, co) = inner, outer
    fi, fo = ci - ai, co - ao
    return [
        (gap_right, -ao), (fo, -ao), (ao, -fo), (ao, fo), (fo, ao), (-fo, ao), (-ao, fo), (-ao, -fo), (-fo, -ao),
        (gap_left, -ao), (gap_left, -ai), (-fi, -ai), (-ai, -fi), (-ai, fi), (-fi, ai), (fi, ai), (ai, fi),
        (ai, -fi), (fi, -ai), (gap_right, -ai),
    ]


def rectangle(x0, y0, x1, y1):
    return [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]


def via_array(x0, y0, x1, y1):
    """TopVia2 squares centred in a box, at the minimum pitch with the minimum enclosure."""
    boxes = []
    counts = []
    for low, high in ((x0, x1), (y0, y1)):
        count = (high - low - 2 * VIA_ENCLOSURE + VIA_SPACE) // (VIA_SIZE + VIA_SPACE)
        if count < 1:
            raise ValueError("a crossing is too narrow for one TopVia2")
        used = count * VIA_SIZE + (count - 1) * VIA_SPACE
        counts.append((count, low + snap_down((high - low - used) / 2, GRID)))
    (nx, startx), (ny, starty) = counts
    for i in range(nx):
        for j in range(ny):
            x = startx + i * (VIA_SIZE + VIA_SPACE)
            y = starty + j * (VIA_SIZE + VIA_SPACE)
            boxes.append(rectangle(x, y, x + VIA_SIZE, y + VIA_SIZE))
    return boxes


def rotate(points, quarter_turns):
    for _ in range(quarter_turns % 4):
        points = [(-y, x) for x, y in points]
    return points


def shield_polygons(apothem_outer, diagonal_outer):
    """Metal1 ground shield: an octagonal frame cut at the top, with fingers perpendicular to every side.

    The fingers of each side keep clear of the lines from the centre to the frame's corners, so fingers of
    neighbouring sides never touch, and the cut in the frame lines up with the slot in the middle of the top
    side. The shield is therefore one tree of Metal1 with no closed loop around the spiral.
    """
    frame_diagonal = snap_up(FRAME_WIDTH * SQRT2, 2 * GRID)
    ai, ci = apothem_outer - FRAME_WIDTH, diagonal_outer - frame_diagonal
    shapes = []

    # fingers of the bottom side, perpendicular to it
    half_side = ci - ai
    pitch = FINGER_WIDTH + SLOT_WIDTH
    index = 0
    while True:
        left = SLOT_WIDTH // 2 + index * pitch
        right = left + FINGER_WIDTH
        depth = snap_up(ai * (right + SLOT_WIDTH) / half_side, GRID)
        if right + SLOT_WIDTH > half_side or ai - depth < FINGER_WIDTH:
            break
        for sign in (1, -1):
            shapes.append(rectangle(sign * left, -ai - FRAME_WIDTH // 2, sign * right, -depth))
        index += 1

    # fingers of the bottom-right side, in u = x - y and v = x + y
    finger_v = snap_up(FINGER_WIDTH * SQRT2, 2 * GRID)
    slot_v = snap_up(SLOT_WIDTH * SQRT2, 2 * GRID)
    half_v = 2 * ai - ci
    reach_u = ci + snap_down(frame_diagonal / 2, 2 * GRID)
    index = 0
    while True:
        low = slot_v // 2 + index * (finger_v + slot_v)
        high = low + finger_v
        depth = snap_up(ci * (high + slot_v) / half_v, 2 * GRID)
        if high + slot_v > half_v or (ci - depth) / SQRT2 < FINGER_WIDTH:
            break
        for v0, v1 in ((low, high), (-high, -low)):
            corners = [(depth, v0), (reach_u, v0), (reach_u, v1), (depth, v1)]
            shapes.append([((u + v) // 2, (v - u) // 2) for u, v in corners])
        index += 1

    fingers = []
    for quarter in range(4):
        fingers.extend(rotate(shape, quarter) for shape in shapes)

    # frame, cut in the middle of its top side
    outer = gdstk.Polygon(octagon(apothem_outer, diagonal_outer))
    inner = gdstk.Polygon(octagon(ai, ci))
    cut = gdstk.Polygon(rectangle(-SLOT_WIDTH // 2, ai - GRID, SLOT_WIDTH // 2, apothem_outer + GRID))
    frame = gdstk.boolean(gdstk.boolean(outer, inner, "not"), cut, "not")
    return frame + [gdstk.Polygon(points) for points in fingers]


def turn_outlines(w_nm, s_nm, d_nm, turns):
    """Inner and outer (apothem, diagonal offset) of every turn, innermost first."""
    pitch = w_nm + s_nm
    width_diagonal = snap_up(w_nm * SQRT2, 2 * GRID)
    space_diagonal = snap_up(s_nm * SQRT2, 2 * GRID)
    outlines = []
    inner_diagonal = snap_up(d_nm / 2 * SQRT2, 2 * GRID)
    for k in range(turns):
        inner = (d_nm // 2 + k * pitch, inner_diagonal)
        outer = (inner[0] + w_nm, inner_diagonal + width_diagonal)
        outlines.append((inner, outer))
        inner_diagonal = outer[1] + space_diagonal
    return outlines


def strip_edges(outlines, w_nm, s_nm):
    """Left edges of the LA lead, the crossings and the LB lead, one pitch apart, or None if they do not fit.

    Every strip must land on the straight part of its turn's bottom side, and the LB lead on the outermost
    turn's outer edge.
    """
    pitch = w_nm + s_nm
    turns = len(outlines)
    lower, upper = -math.inf, math.inf
    for k, ((ai, ci), (ao, co)) in enumerate(outlines):
        lower = max(lower, -(ci - ai) - k * pitch)
        if k < turns - 1:
            upper = min(upper, (ci - ai) - (k + 1) * pitch - w_nm)
        else:
            upper = min(upper, (co - ao) - turns * pitch - w_nm, (ci - ai) - turns * pitch)
    if lower > upper:
        return None
    start = snap_down((lower + upper) / 2, GRID)
    return [start + j * pitch for j in range(turns + 1)]


def minimum_diameter(w, s, turns):
    """Smallest inner diameter in um (on the 10 nm grid) at which the generator can draw the spiral."""
    w_nm, s_nm = to_nm(w, "w"), to_nm(s, "s")
    low, high = 2 * GRID, 2 * GRID
    while strip_edges(turn_outlines(w_nm, s_nm, high, turns), w_nm, s_nm) is None:
        low, high = high, 2 * high
    while high - low > 2 * GRID:
        middle = (low + high) // (4 * GRID) * (2 * GRID)
        if strip_edges(turn_outlines(w_nm, s_nm, middle, turns), w_nm, s_nm) is None:
            low = middle
        else:
            high = middle
    return high / 1000


def draw_spiral(name, w, s, d, turns, shield=True):
    """Draw a spiral cell centred on its origin, with both leads leaving downwards.

    w, s and d (inner diameter across the flats) are in um, and so is the cell. The shield's tie leaves the
    marker on the left, near the lower end of the left side.
    """
    w_nm = to_nm(w, "w")
    s_nm = to_nm(s, "s")
    d_nm = to_nm(d, "d", 2 * GRID)
    if not isinstance(turns, int) or isinstance(turns, bool) or turns < 1:
        raise ValueError(f"spiral turns must be a positive integer, got {turns!r}")
    # The 45 degree sides come out up to 10 nm wider than w, and they too must stay within 30 um.
    if w_nm < TOPMETAL2_WIDTH or snap_up(w_nm * SQRT2, 2 * GRID) > MAXIMUM_WIDTH_WITHOUT_SLIT * SQRT2:
        raise ValueError(f"spiral w = {w} um is outside 2 to 30 um (TopMetal2 width, no slits)")
    if s_nm < max(TOPMETAL2_SPACE, TOPMETAL1_SPACE):
        raise ValueError(f"spiral s = {s} um is below the 2.0 um TopMetal2 space")

    turns_geometry = turn_outlines(w_nm, s_nm, d_nm, turns)
    edges = strip_edges(turns_geometry, w_nm, s_nm)
    if edges is None:
        raise ValueError(f"spiral d = {d} um is too small for {turns} turns of w = {w} um on the bottom side")

    (am_base, cm_base) = turns_geometry[-1][1]
    marker_apothem = am_base + MARKER_MARGIN
    marker_diagonal = cm_base + snap_up(MARKER_MARGIN * SQRT2, 2 * GRID)
    if 2 * marker_apothem > MAXIMUM_NOFILL_SIDE:
        raise ValueError(f"spiral marker is {2 * marker_apothem / 1000} um wide, above the 400 um of GFil.i")
    lead_end = -marker_apothem - LEAD_OUTSIDE

    topmetal2 = []
    topmetal1 = []
    vias = []
    for k, (inner, outer) in enumerate(turns_geometry):
        topmetal2.append(gdstk.Polygon(ring_with_gap(inner, outer, edges[k] + w_nm, edges[k + 1])))
    outermost_outer = turns_geometry[-1][1][0]
    topmetal2.append(gdstk.Polygon(rectangle(edges[-1], lead_end, edges[-1] + w_nm, -outermost_outer)))
    topmetal2 = gdstk.boolean(topmetal2, [], "or")

    # inner lead under the outer turns
    (ai0, _), (ao0, _) = turns_geometry[0]
    topmetal1.append(rectangle(edges[0], lead_end, edges[0] + w_nm, -ai0))
    vias += via_array(edges[0], -ao0, edges[0] + w_nm, -ai0)

    # crossings from turn k + 1 to turn k
    for k in range(turns - 1):
        (aik, _), (aok, _) = turns_geometry[k]
        (ain, _), (aon, _) = turns_geometry[k + 1]
        x0 = edges[k + 1]
        topmetal1.append(rectangle(x0, -aon, x0 + w_nm, -aik))
        vias += via_array(x0, -aon, x0 + w_nm, -ain)
        vias += via_array(x0, -aok, x0 + w_nm, -aik)

    marker = octagon(marker_apothem, marker_diagonal)

    cell = gdstk.Cell(name)
    scale = 1e-3

    def add(points, layer):
        polygon = points if isinstance(points, gdstk.Polygon) else gdstk.Polygon(points)
        polygon = polygon.copy()
        polygon.scale(scale)
        polygon.layer, polygon.datatype = layer
        cell.add(polygon)

    for polygon in topmetal2:
        add(polygon, layers.TOPMETAL2)
    for points in topmetal1:
        add(points, layers.TOPMETAL1)
    for points in vias:
        add(points, layers.TOPVIA2)
    add(marker, layers.IND)
    for layer in NOFILL + [layers.PWELL_BLOCK, NORCX]:
        add(marker, layer)
    cell.add(gdstk.Label("inductor2", (0, 0), layer=layers.TEXT[0], texttype=layers.TEXT[1]))

    pins = {}
    for pin_name, x0, layer in (("LA", edges[0], layers.TOPMETAL1), ("LB", edges[-1], layers.TOPMETAL2)):
        add(rectangle(x0, -marker_apothem - LEAD_OUTSIDE, x0 + w_nm, -marker_apothem + LEAD_OUTSIDE), layers.IND_PIN)
        centre = (x0 + w_nm / 2) * scale
        cell.add(gdstk.Label(pin_name, (centre, -marker_apothem * scale),
                             layer=layers.IND_LABEL[0], texttype=layers.IND_LABEL[1]))
        pins[pin_name] = Pin(
            name=pin_name,
            position=(centre, (lead_end + LEAD_OUTSIDE / 2) * scale),
            layer=layer,
            box=((x0 * scale, lead_end * scale), ((x0 + w_nm) * scale, -marker_apothem * scale)),
        )

    tie = None
    if shield:
        shield_apothem = outermost_outer + SHIELD_OVERHANG
        shield_diagonal = turns_geometry[-1][1][1] + snap_up(SHIELD_OVERHANG * SQRT2, 2 * GRID)
        shapes = shield_polygons(shield_apothem, shield_diagonal)
        # the tie leaves the frame's left side near its lower end, clear of the leads
        tie_low = -(shield_diagonal - shield_apothem) + FRAME_WIDTH
        tie_outside = -marker_apothem - LEAD_OUTSIDE
        shapes.append(gdstk.Polygon(rectangle(tie_outside, tie_low, -shield_apothem + FRAME_WIDTH // 2, tie_low + TIE_WIDTH)))
        for polygon in gdstk.boolean(shapes, [], "or"):
            add(polygon, layers.METAL1)
        tie = Pin(
            name="shield",
            position=((tie_outside + LEAD_OUTSIDE / 2) * scale, (tie_low + TIE_WIDTH / 2) * scale),
            layer=layers.METAL1,
            box=((tie_outside * scale, tie_low * scale), (-marker_apothem * scale, (tie_low + TIE_WIDTH) * scale)),
        )

    (x0, y0), (x1, y1) = cell.bounding_box()
    return Spiral(
        cell=cell,
        w=w_nm * scale,
        s=s_nm * scale,
        d=d_nm * scale,
        turns=turns,
        pins=pins,
        extent=((x0, y0), (x1, y1)),
        marker=[(x * scale, y * scale) for x, y in marker],
        shield_tie=tie,
        crossings=turns - 1,
        metal_layers={"turns": layers.TOPMETAL2, "crossings": layers.TOPMETAL1, "shield": layers.METAL1},
        turn_apothems=[(inner[0] * scale, outer[0] * scale) for inner, outer in turns_geometry],
    )


"""The spiral of a tank: the drawable spiral of the highest Q at a given inductance, and its check."""

import functools
import math

from scipy.optimize import brentq

from cestune import spiral as spiral_model
from cestune.layout import spiral as spiral_layout
from cestune.sizing import tank_model

SPIRAL_WIDTHS_UM = (10.0, 8.0, 6.0, 5.0, 4.0)
SPIRAL_TURNS = (2, 3, 4, 5)
# TopMetal2 lines wider than 5 um keep 5 um to their neighbours over runs above 50 um, inside the marker too
WIDE_LINE_UM = 5.0
WIDE_SPACE_UM = 5.0
NARROW_SPACE_UM = 2.1
WIDE_RUN_UM = 50.0
MARKER_MARGIN_UM = spiral_layout.MARKER_MARGIN / 1000
MARKER_LIMIT_UM = spiral_layout.MAXIMUM_NOFILL_SIDE / 1000
SPIRAL_GRID_UM = 0.01
SPIRAL_CELL_GUARD_UM = 1e-9
# bound on dL/dd of every drawable spiral (the steepest, 4 um and 5 turns, rises by about 0.07 nH/um)
SPIRAL_SLOPE_NH_PER_UM = 1.0
SPIRAL_SEARCH_STEPS = 40


def spiral_space(w_um):
    return WIDE_SPACE_UM if w_um > WIDE_LINE_UM else NARROW_SPACE_UM


def outer_diameter_um(w_um, s_um, d_um, turns):
    return d_um + 2 * turns * w_um + 2 * (turns - 1) * s_um


@functools.cache
def minimum_diameter_um(w_um, s_um, turns):
    return spiral_layout.minimum_diameter(w_um, s_um, turns)


@functools.lru_cache(maxsize=65536)
def _inductance_nh(w_um, s_um, d_um, turns):
    return spiral_model.inductance(spiral_model.from_micrometres(w_um, s_um, d_um, turns)) * 1e9


@functools.lru_cache(maxsize=4096)
def _quality(w_um, s_um, d_um, turns, frequency_hz):
    geometry = spiral_model.from_micrometres(w_um, s_um, d_um, turns)
    return (2 * math.pi * frequency_hz * spiral_model.inductance(geometry)
            / spiral_model.resistance(geometry, frequency_hz))


_last_cells = {}


def grid_cell(w_um, s_um, turns, smallest, largest, inductance_nh):
    """Index on the diameter grid of the point that the root of the inductance error rounds to.

    The root is only ever rounded to the grid, so it is enough to find the cell it lies in: a search over
    the cell edges, started at the last cell of the same shape, ends at two edges whose errors differ in
    sign by more than the inductance can change over the guard. brentq stops within a few 1e-12 um of the
    root, so its rounded root falls in the same cell. The edges are the same points in every search, and
    their inductances are kept. A root within the guard of an edge is found by brentq as before.
    """
    def error(d_um):
        return _inductance_nh(w_um, s_um, d_um, turns) - inductance_nh

    def edge(index):
        return (index - 0.5) * SPIRAL_GRID_UM

    # the bracket's ends as (edge index, diameter, error), and the last two points for the secant
    low = (math.floor(smallest / SPIRAL_GRID_UM + 0.5), smallest, error(smallest))
    high = (math.ceil(largest / SPIRAL_GRID_UM + 0.5), largest, error(largest))
    recent = [low, high]
    shape = (w_um, s_um, turns)
    cells = [_last_cells[shape]] if shape in _last_cells else []
    for step in range(SPIRAL_SEARCH_STEPS):
        if high[0] - low[0] <= 1:
            break
        if not cells:
            (_, d_one, e_one), (_, d_two, e_two) = recent[-2:]
            if step < SPIRAL_SEARCH_STEPS // 2 and e_two != e_one and d_two != d_one:
                root = d_two - e_two * (d_two - d_one) / (e_two - e_one)
                cells = [math.floor(root / SPIRAL_GRID_UM + 0.5)]
            else:
                cells = [(low[0] + high[0]) // 2 - 1]
        cell = cells.pop()
        for index in (cell, cell + 1):
            if low[0] < index < high[0]:
                point = (index, edge(index), error(edge(index)))
                recent.append(point)
                if point[2] < 0:
                    low = point
                else:
                    high = point
    if high[0] - low[0] != 1:
        return round(brentq(error, smallest, largest) / SPIRAL_GRID_UM)
    cell = low[0]
    _last_cells[shape] = cell

    margin = SPIRAL_SLOPE_NH_PER_UM * SPIRAL_CELL_GUARD_UM
    below, above = edge(cell), edge(cell + 1)
    if below + SPIRAL_CELL_GUARD_UM <= smallest:
        settled_low = error(smallest) < 0
    else:
        settled_low = below >= smallest and error(below) < -margin
    if above - SPIRAL_CELL_GUARD_UM >= largest:
        settled_high = error(largest) > 0
    else:
        settled_high = above <= largest and error(above) > margin
    if settled_low and settled_high:
        return cell
    return round(brentq(error, smallest, largest) / SPIRAL_GRID_UM)


def spiral_for(inductance_nh, frequency_hz):
    """The spiral of the given inductance with the highest Q at frequency_hz that the generator can draw."""
    return dict(_spiral_for(inductance_nh, frequency_hz))


@functools.lru_cache(maxsize=1024)
def _spiral_for(inductance_nh, frequency_hz):
    best = None
    for w_um in SPIRAL_WIDTHS_UM:
        s_um = spiral_space(w_um)
        for turns in SPIRAL_TURNS:
            smallest = minimum_diameter_um(w_um, s_um, turns)
            largest = MARKER_LIMIT_UM - 2 * MARKER_MARGIN_UM - outer_diameter_um(w_um, s_um, 0.0, turns)
            if largest <= smallest:
                continue
            if (_inductance_nh(w_um, s_um, smallest, turns) - inductance_nh > 0
                    or _inductance_nh(w_um, s_um, largest, turns) - inductance_nh < 0):
                continue
            cell = grid_cell(w_um, s_um, turns, smallest, largest, inductance_nh)
            d_um = round(cell * SPIRAL_GRID_UM, 2)
            d_um = max(d_um, smallest)
            try:
                check_spiral({"w_um": w_um, "s_um": s_um, "d_um": d_um, "turns": turns})
            except tank_model.TankError:
                continue
            quality = _quality(w_um, s_um, d_um, turns, frequency_hz)
            if best is None or quality > best[0]:
                best = (quality, w_um, s_um, d_um, turns)
    if best is None:
        raise tank_model.TankError(f"no drawable spiral gives {inductance_nh:.3f} nH")
    _, w_um, s_um, d_um, turns = best
    return spiral_entry(w_um, s_um, d_um, turns, frequency_hz)


def spiral_entry(w_um, s_um, d_um, turns, frequency_hz):
    geometry = spiral_model.from_micrometres(w_um, s_um, d_um, turns)
    outer = outer_diameter_um(w_um, s_um, d_um, turns)
    return {
        "w_um": w_um, "s_um": s_um, "d_um": d_um, "turns": turns,
        "l_nh": round(spiral_model.inductance(geometry) * 1e9, 4),
        "r_dc_ohm": round(spiral_model.resistance(geometry), 4),
        "r_centre_ohm": round(spiral_model.resistance(geometry, frequency_hz), 4),
        "c_end_pf": round(spiral_model.oxide_capacitance(geometry) / 2 * 1e12, 6),
        "outer_um": round(outer, 3),
        "marker_um": round(outer + 2 * MARKER_MARGIN_UM, 3),
        "side_um": round(outer * (math.sqrt(2) - 1), 3),
    }


def check_spiral(spiral):
    """Raise unless the generator can draw the spiral and the wide-line rule holds inside its marker."""
    w_um, s_um, d_um, turns = spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"]
    if not 2.0 <= w_um <= 30.0:
        raise tank_model.TankError(f"spiral w {w_um} um lies outside 2 to 30 um")
    if d_um < minimum_diameter_um(w_um, s_um, turns):
        raise tank_model.TankError(f"spiral d {d_um} um is below the generator's least diameter for w {w_um} um, "
                                   f"s {s_um} um")
    outer = outer_diameter_um(w_um, s_um, d_um, turns)
    if outer + 2 * MARKER_MARGIN_UM > MARKER_LIMIT_UM:
        raise tank_model.TankError(f"spiral marker of {outer + 2 * MARKER_MARGIN_UM:.2f} um exceeds "
                                   f"{MARKER_LIMIT_UM:g} um")
    if w_um > WIDE_LINE_UM and outer * (math.sqrt(2) - 1) > WIDE_RUN_UM and s_um < WIDE_SPACE_UM:
        raise tank_model.TankError(f"spiral lines of {w_um} um with sides over {WIDE_RUN_UM:g} um need "
                                   f"{WIDE_SPACE_UM:g} um of space, not {s_um} um")
    return spiral


"""The two LC tanks: a project spiral from vcc to the cascode collector with a five-bit varactor bank.

Bit i is 2^i times the least bit's number of equal sg13_lv_pmos devices in parallel. The gates of a bit
are coupled to the tank node through cap_cmim and biased through one rppd from a divider node on vcc, at
about 0.2 V. The tied source, drain and n-well of a bit sit on a node of their own, which a cap_cmim holds
at AC ground and an rppd feeds from the bit's code line, so that it follows the code at DC. With the bit at
0 the gate stands 0.2 V above the well (depletion, the low plateau), and with the bit at vbias it stands
about 1 V below it (inversion, the high plateau). A higher code therefore tunes the tank lower.

The decoupling cap carries the RF current of the bit's varactors back to gnd inside the tank, because the
decoder's outputs are no AC ground. It is at least ten times the bit's largest varactor capacitance, and
the model puts it in series with the coupling cap and the varactors.

The divider keeps the oxide at about 1 V in the high state. The full vbias (1.32 V at fast_hot) across the
oxide would leave no room for the RF swing under the 1.32 V limit of the sg13_lv devices.
"""

import copy
import functools
import json
import math
import pathlib
import sys
import types

import numpy as np
from scipy.optimize import brentq

from cestune import netlist, process
from cestune import spiral as spiral_model
from cestune.layout import spiral as spiral_layout
from cestune.sizing import characterise, passives, varactor
from cestune.sizing import request as request_reader

BITS = 5
CODES = 2 ** BITS
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")

# MIM scale of cap_carea, spiral metal corner and temperature, as the input stage takes them
CORNER_PASSIVES = {
    "tt": (1.0, "typical", 27.0),
    "slow_cold": (1.1, "maximum", -40.0),
    "slow_hot": (1.1, "maximum", 125.0),
    "fast_hot": (0.9, "minimum", 125.0),
}
CORNER_SUPPLY = {"tt": 0, "slow_cold": -1, "slow_hot": -1, "fast_hot": 1}

VARACTOR_LENGTHS_UM = (0.3, 0.5)
# devices of the least bit; more devices cost transient time, so the fewest that tune the range are taken
LSB_DEVICES = (1, 2, 3, 4)
COUPLING_RATIO = 10.0
COUPLING_LARGEST_PF = 7.5
BIAS_OHM = 50e3
BIAS_WIDTH_UM = 0.5
FEED_OHM = 20e3
FEED_WIDTH_UM = 0.5
FEED_MINIMUM_OHM = 10e3
DIVIDER_NODE_V = 0.2
DIVIDER_OHM = 100e3
DIVIDER_WIDTH_UM = 0.5
CMIM_SERIES_OHM = 0.055
TERMINAL_LIMIT_V = 1.32
RPPD_HEAD_UM = 0.86
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_EDGE_F_PER_UM = 25e-18

# the tuning range at tt is widened by this fraction at both ends, and every corner must reach the profile
# centres by half a step
RANGE_MARGIN = 0.02
# the largest step (at code 0) against the narrowest profile band, so that the nearest code puts the peak
# within 30 percent of the band from its centre
STEP_SHARE = 0.6
# own resistance over the target that a tank with a shunt keeps, so that the shunt sets the figure
TARGET_HEADROOM = 1.25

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


class TankError(ValueError):
    pass


@functools.cache
def _table():
    return varactor.read_table()


def supplies(request, corner):
    """vcc and vbias at the corner: low at the slow corners, high at fast_hot."""
    sign = CORNER_SUPPLY[corner]
    vcc = request.vcc_v * (1 + sign * request.vcc_tolerance)
    vbias = request.vbias_v * (1 + sign * request.vbias_tolerance)
    return vcc, vbias


def tuning_range(request):
    band = request.tuning_ghz or (request.low_ghz, request.high_ghz)
    return float(band[0]), float(band[1])


def profile_centres(request):
    profiles = request.profiles
    if profiles:
        return [(profile.name, profile.centre_ghz) for profile in profiles]
    return [("band", request.centre_ghz)]


def narrowest_band_ghz(request):
    profiles = request.profiles
    if profiles:
        return min(profile.high_ghz - profile.low_ghz for profile in profiles)
    return request.high_ghz - request.low_ghz


# spiral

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
            except TankError:
                continue
            quality = _quality(w_um, s_um, d_um, turns, frequency_hz)
            if best is None or quality > best[0]:
                best = (quality, w_um, s_um, d_um, turns)
    if best is None:
        raise TankError(f"no drawable spiral gives {inductance_nh:.3f} nH")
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


def _geometry(spiral):
    return spiral_model.from_micrometres(spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"])


# bank

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise TankError(f"tank code {code!r} is not a whole number from 0 to {CODES - 1}")
    return int(code)


def bias_node_v(tank, vcc):
    top, bottom = tank["divider"]["top"]["ohm"], tank["divider"]["bottom"]["ohm"]
    return vcc * bottom / (top + bottom)


def plateau_vgb(tank, request, corner):
    """vgb of a unit with its bit at 0 and at vbias."""
    vcc, vbias = supplies(request, corner)
    node = bias_node_v(tank, vcc)
    return node, node - vbias


def unit_curve(tank, corner):
    unit = tank["unit"]
    return varactor.curve(_table(), corner, unit["l_um"], unit["finger_um"], unit["ng"])


def rppd_end_capacitance_f(resistor):
    """Capacitance to the substrate at each end of an unbent rppd, from the kit subcircuit's cax and cpx.

    Each end takes half the body and head area at 0.09 fF/um2 and the length and width at 0.025 fF/um.
    An ngspice ac run of four rppd sizes agrees within 1 percent.
    """
    w_um, l_um = resistor["w_um"], resistor["l_um"]
    length = l_um + RPPD_HEAD_UM
    return (RPPD_AREA_F_PER_UM2 * 0.5 * length * w_um + RPPD_EDGE_F_PER_UM * (length + w_um))


def unit_series(c_ff, quality):
    """Series C (F) and R (ohm) fitted to the table's parallel C and Q at the table's frequency."""
    omega_table = 2 * math.pi * varactor.FREQUENCY_HZ
    series_f = c_ff * 1e-15 * (1 + 1 / quality ** 2)
    series_ohm = 1 / (omega_table * series_f * quality)
    return series_f, series_ohm


def unit_admittance(c_ff, quality, frequency_hz):
    """A series RC fitted to the table's parallel C and Q: C stays, the loss grows with the square of f."""
    omega = 2 * math.pi * frequency_hz
    series_f, series_ohm = unit_series(c_ff, quality)
    return 1 / (series_ohm + 1 / (1j * omega * series_f))


# complex arithmetic on (real, imaginary) pairs of float arrays

# numpy's complex ufuncs round differently from Python's complex numbers (fused multiplies, division through
# a reciprocal). These follow CPython's formulas step for step, so that the batched nodal solve gives the
# same bits as a solve at one code and frequency, and the sizing does not move.

def real(value):
    return value, 0.0


def plus(a, b):
    return a[0] + b[0], a[1] + b[1]


def times(a, b):
    return a[0] * b[0] - a[1] * b[1], a[0] * b[1] + a[1] * b[0]


def over(a, b):
    (a_real, a_imag), (b_real, b_imag) = a, b
    by_real = np.asarray(np.abs(b_real) >= np.abs(b_imag))

    def across_real():
        ratio = b_imag / b_real
        denominator = b_real + b_imag * ratio
        return (a_real + a_imag * ratio) / denominator, (a_imag - a_real * ratio) / denominator

    def across_imag():
        ratio = b_real / b_imag
        denominator = b_real * ratio + b_imag
        return (a_real * ratio + a_imag) / denominator, (a_imag * ratio - a_real) / denominator

    if by_real.all():
        return across_real()
    if not by_real.any():
        return across_imag()
    with np.errstate(divide="ignore", invalid="ignore"):
        first, second = across_real(), across_imag()
    return np.where(by_real, first[0], second[0]), np.where(by_real, first[1], second[1])


def packed(pair):
    """The pair as a numpy complex array."""
    result = np.empty(np.broadcast(*pair).shape, dtype=complex)
    result.real, result.imag = pair
    return result


# the nodal model of a tank, for many codes and frequencies at once

BANK_FIELDS = ("unit", "bits", "divider")
NETWORK_FIELDS = BANK_FIELDS + ("spiral", "shunt", "fixed_pf", "load_ohm", "output_match")
NETWORK_CACHE = 256
TOP, GATES, WELLS, BIAS = 0, np.arange(1, 1 + BITS), np.arange(1 + BITS, 1 + 2 * BITS), 1 + 2 * BITS
NODES = 2 + 2 * BITS
# flat places of the entries that change with the code and the frequency, in the order admittances fills them
VARIABLE_PLACES = np.concatenate([np.ravel_multi_index(np.broadcast_arrays(row, column), (NODES, NODES)).reshape(-1)
                                  for row, column in ((TOP, TOP), (GATES, GATES), (TOP, GATES), (GATES, TOP),
                                                      (GATES, WELLS), (WELLS, GATES), (WELLS, WELLS))])
EXCITATION = np.eye(1, NODES, dtype=complex)[0]


def running_sum(terms, count):
    """Sum of (real, imaginary) terms from zero, one after another as the stamps add them.

    Each term is a pair of scalars or of arrays with one column per term; np.add.accumulate adds strictly
    in order, where np.sum would add in pairs and round differently.
    """
    widths = [max(np.shape(term[0])[-1:] + np.shape(term[1])[-1:] + (1,)) for term in terms]
    sums = []
    for part in (0, 1):
        columns = np.zeros((count, 1 + sum(widths)))
        start = 1
        for term, width in zip(terms, widths):
            columns[:, start:start + width] = term[part]
            start += width
        sums.append(np.add.accumulate(columns, axis=1)[:, -1:])
    return sums[0], sums[1]


_networks = {}


def bank_network(tank, request, whole=True):
    """The tank's nodal model, kept while the tank's own figures and the supply stay the same.

    With whole False the model holds the varactor bank and its bias alone, which many trial spirals share.
    The key is the repr of those figures: equal figures written in another order only miss the cache.
    """
    table = _table()
    fields = NETWORK_FIELDS if whole else BANK_FIELDS
    supply = tuple(getattr(request, name) for name in SUPPLY_FIELDS)
    key = (id(table), repr([tank.get(name) for name in fields]), supply)
    network = _networks.get(key)
    if network is None:
        if len(_networks) >= NETWORK_CACHE:
            _networks.clear()
        network = _networks[key] = Network(tank, request, table, whole)
    return network


@functools.lru_cache(maxsize=65536)
def skin_factors(frequency_hz):
    return (spiral_model.skin_factor("TopMetal2", frequency_hz), spiral_model.skin_factor("TopMetal1", frequency_hz))


class Network:
    """A nodal solve of the bank and its bias at any number of codes, frequencies and corners at once.

    It holds copies of the figures it needs, so a tank that changes later gets a network of its own.
    """

    def __init__(self, tank, request, table, whole=True):
        self.name = tank.get("name", "the tank")
        self.whole = whole
        self.table = table
        unit = tank["unit"]
        self.unit = (unit["l_um"], unit["finger_um"], unit["ng"])
        self.divider = {"divider": copy.deepcopy(tank["divider"])}
        self.supply = types.SimpleNamespace(**{name: getattr(request, name) for name in SUPPLY_FIELDS})
        bits = tank["bits"]
        self.devices = np.array([float(entry["devices"]) for entry in bits])
        self.coupling = (np.array([float(entry["coupling"]["count"]) for entry in bits]),
                         np.array([entry["coupling"]["c_pf"] for entry in bits]))
        self.decoupling = (np.array([float(entry["decoupling"]["count"]) for entry in bits]),
                           np.array([entry["decoupling"]["c_pf"] for entry in bits]))
        self.bias = np.array([1 / entry["bias"]["ohm"] for entry in bits])
        self.bias_end = np.array([rppd_end_capacitance_f(entry["bias"]) for entry in bits])
        self.feed = np.array([1 / entry["feed"]["ohm"] for entry in bits])
        self.feed_end = np.array([rppd_end_capacitance_f(entry["feed"]) for entry in bits])
        divider = tank["divider"]
        self.divider_siemens = 1 / divider["top"]["ohm"] + 1 / divider["bottom"]["ohm"]
        self.divider_f = rppd_end_capacitance_f(divider["top"]) + rppd_end_capacitance_f(divider["bottom"])
        self.mim_pf = np.concatenate((self.coupling[1], self.decoupling[1]))
        self.numerators = np.concatenate((self.coupling[0], self.decoupling[0], np.ones(BITS + 1)))

        # the bias node's conductance and the entries to it hold for every code and frequency
        bias_real = 0.0
        for siemens in self.bias:
            bias_real += siemens
        template = np.zeros((NODES, NODES), dtype=complex)
        template[GATES, BIAS] = template[BIAS, GATES] = 0.0 - self.bias
        template[BIAS, BIAS] = bias_real + self.divider_siemens
        self.template = template.reshape(-1)
        self.corners = {}
        self.coil = None
        self.roots = {}
        self.capacitances = {}
        if whole:
            self.spiral = dict(tank["spiral"])
            shunt = tank.get("shunt")
            self.shunt = (1 / shunt["ohm"], rppd_end_capacitance_f(shunt)) if shunt else None
            self.fixed_pf = tank.get("fixed_pf")
            self.load_ohm = tank.get("load_ohm")
            self.match = dict(tank["output_match"]) if tank.get("output_match") else None

    def corner(self, corner):
        """Figures that depend on the corner: the MIM scale, both plateaus of the unit, the metal scales."""
        found = self.corners.get(corner)
        if found is None:
            cap_scale, metal, temperature = CORNER_PASSIVES[corner]
            curve = varactor.curve(self.table, corner, *self.unit)
            states = [unit_series(*curve.at(vgb)) for vgb in plateau_vgb(self.divider, self.supply, corner)]
            found = self.corners[corner] = types.SimpleNamespace(
                cap_scale=cap_scale, series_f=tuple(state[0] for state in states),
                series_ohm=tuple(state[1] for state in states),
                metal=(spiral_model.scale("TopMetal2", metal, temperature),
                       spiral_model.scale("TopMetal1", metal, temperature)))
        return found

    def spiral_figures(self):
        if self.coil is None:
            geometry = _geometry(self.spiral)
            squares_tm2, squares_tm1 = spiral_model.trace_squares(geometry)
            self.coil = types.SimpleNamespace(
                inductance=spiral_model.inductance(geometry),
                oxide=spiral_model.oxide_capacitance(geometry),
                sheets=(squares_tm2 * process.SHEET["TopMetal2"].typical,
                        squares_tm1 * process.SHEET["TopMetal1"].typical))
        return self.coil

    def spiral_ohm(self, frequencies_hz, metal_scales):
        """Series resistance of the spiral, as spiral.resistance gives it, at every frequency."""
        coil = self.spiral_figures()
        skins = np.array([skin_factors(frequency) for frequency in frequencies_hz.tolist()]).reshape(-1, 2)
        return coil.sheets[0] * skins[:, 0] * metal_scales[0] + coil.sheets[1] * skins[:, 1] * metal_scales[1]

    def per_item(self, corners, count):
        """The corner figures of every item: numbers for one corner, columns for one corner each."""
        if isinstance(corners, str):
            entry = self.corner(corners)
            return entry.cap_scale, entry.series_f, entry.series_ohm, entry.metal
        figures = [self.corner(corner) for corner in corners]

        def column(values):
            return np.array(values, dtype=float).reshape(count, 1)

        return (column([entry.cap_scale for entry in figures]),
                tuple(column([entry.series_f[state] for entry in figures]) for state in (0, 1)),
                tuple(column([entry.series_ohm[state] for entry in figures]) for state in (0, 1)),
                tuple(column([entry.metal[metal] for entry in figures])[:, 0] for metal in (0, 1)))

    def admittances(self, codes, frequencies_hz, corners="tt", with_spiral=True, external=True):
        """Admittance into the tank node at each code, frequency and corner (one corner for all, or one each).

        with_spiral adds the spiral and the shunt, and external the fixed capacitance, the load and the output
        match that the tank was designed with.
        """
        if not self.whole and (with_spiral or external):
            raise TankError("the model of the bank alone has no spiral and no external load")
        codes = np.asarray(codes, dtype=np.int64).reshape(-1)
        frequencies = np.asarray(frequencies_hz, dtype=float).reshape(-1)
        count = codes.size
        cap_scale, series_f, series_ohm, metal = self.per_item(corners, count)
        on = (codes[:, None] >> np.arange(BITS)) & 1 == 1
        omega = 2 * math.pi * frequencies
        per_bit = omega[:, None]

        # the MIM caps, the units and the spiral share one complex division; j omega C multiplied out in
        # CPython's order is exactly (0.0, omega C), and 1 / (j x) is exactly (0.0, -1.0 / x)
        width = 3 * BITS + with_spiral
        resistive = np.empty((count, width))
        reactive = np.empty((count, width))
        resistive[:, :2 * BITS] = CMIM_SERIES_OHM
        resistive[:, 2 * BITS:3 * BITS] = np.where(on, series_ohm[1], series_ohm[0])
        reactive[:, :2 * BITS] = -1.0 / (per_bit * self.mim_pf * 1e-12 * cap_scale)
        reactive[:, 2 * BITS:3 * BITS] = -1.0 / (per_bit * np.where(on, series_f[1], series_f[0]))
        if with_spiral:
            coil = self.spiral_figures()
            resistive[:, -1] = self.spiral_ohm(frequencies, metal)
            reactive[:, -1] = omega * coil.inductance
        quotient = over((self.numerators[:width], 0.0), (resistive, reactive))
        coupling = (quotient[0][:, :BITS], quotient[1][:, :BITS])
        decoupling = (quotient[0][:, BITS:2 * BITS], quotient[1][:, BITS:2 * BITS])
        varactors = times(real(self.devices), (quotient[0][:, 2 * BITS:3 * BITS], quotient[1][:, 2 * BITS:3 * BITS]))

        # each entry adds its terms from zero in the order of the nodal stamps; terms of exactly 0.0 are left
        # out where the sum is already nonzero, since adding them changes no bit
        terms = [coupling]
        if with_spiral:
            terms.append((quotient[0][:, -1:], quotient[1][:, -1:] + (omega * coil.oxide / 2.0)[:, None]))
            if self.shunt:
                terms.append((self.shunt[0], (omega * self.shunt[1])[:, None]))
        if external:
            terms.append((0.0, (omega * self.fixed_pf * 1e-12)[:, None]))
            if self.load_ohm:
                terms.append(real(1 / self.load_ohm))
            if self.match:
                from cestune.sizing import output_match
                tap = output_match.tap_pairs(self.match, frequencies, np.reshape(cap_scale, -1))
                terms.append((tap[0][:, None], tap[1][:, None]))
        top = running_sum(terms, count)
        bias_end = per_bit * self.bias_end
        bias_imag = np.add.accumulate(bias_end, axis=1)[:, -1] + omega * self.divider_f
        gates = (coupling[0] + varactors[0] + self.bias, coupling[1] + varactors[1] + bias_end)

        # the far end of each feed sits on its code line, which is AC ground
        wells = (varactors[0] + decoupling[0] + self.feed, varactors[1] + decoupling[1] + per_bit * self.feed_end)

        matrix = np.empty((count, NODES * NODES), dtype=complex)
        matrix[:] = self.template
        real_part, imaginary_part = matrix.real, matrix.imag
        real_part[:, VARIABLE_PLACES] = np.concatenate(
            (top[0], gates[0], -coupling[0], -coupling[0], -varactors[0], -varactors[0], wells[0]), axis=1)
        imaginary_part[:, VARIABLE_PLACES] = np.concatenate(
            (top[1], gates[1], -coupling[1], -coupling[1], -varactors[1], -varactors[1], wells[1]), axis=1)
        imaginary_part[:, BIAS * NODES + BIAS] = bias_imag
        return 1 / np.linalg.solve(matrix.reshape(count, NODES, NODES), EXCITATION)[:, 0]

    def resonances(self, pairs, low_hz, high_hz):
        """Resonance of every (code, corner) pair, all found together; raises for the first that has none."""
        pairs = [(check_code(code), corner) for code, corner in pairs]
        todo = [pair for pair in dict.fromkeys(pairs) if (*pair, low_hz, high_hz) not in self.roots]
        if todo:
            codes = [code for code, _ in todo]
            corners = [corner for _, corner in todo]
            ends = self.admittances(codes * 2, [low_hz] * len(todo) + [high_hz] * len(todo), corners * 2).imag
            for index, (code, corner) in enumerate(todo):
                if ends[index] * ends[len(todo) + index] > 0:
                    raise TankError(f"{self.name} code {code} has no resonance between {low_hz / 1e9:g} and "
                                    f"{high_hz / 1e9:g} GHz at {corner}")
            searches = [brent_search(low_hz, high_hz, float(ends[index]), float(ends[len(todo) + index]),
                                     RESONANCE_XTOL_HZ) for index in range(len(todo))]
            for pair, root in zip(todo, run_searches(searches, lambda indices, points: self.admittances(
                    [codes[index] for index in indices], points, [corners[index] for index in indices]).imag)):
                self.roots[(*pair, low_hz, high_hz)] = root
        return [self.roots[(*pair, low_hz, high_hz)] for pair in pairs]


# root search

RESONANCE_XTOL_HZ = 1e3
BRENT_RTOL = 4 * float(np.finfo(float).eps)
BRENT_ITERATIONS = 100


def brent_search(low, high, f_low, f_high, xtol, rtol=BRENT_RTOL, iterations=BRENT_ITERATIONS):
    """scipy's brentq as a generator: it yields each point to evaluate, takes the value sent back, and returns
    the root. Run side by side, many searches share one batched evaluation per step and end exactly where
    brentq would."""
    xpre, xcur, fpre, fcur = float(low), float(high), f_low, f_high
    xblk = fblk = spre = scur = 0.0
    if fpre == 0:
        return xpre
    if fcur == 0:
        return xcur
    for _ in range(iterations):
        if fpre != 0 and fcur != 0 and math.copysign(1.0, fpre) != math.copysign(1.0, fcur):
            xblk, fblk = xpre, fpre
            spre = scur = xcur - xpre
        if abs(fblk) < abs(fcur):
            xpre, xcur, xblk = xcur, xblk, xcur
            fpre, fcur, fblk = fcur, fblk, fcur
        delta = (xtol + rtol * abs(xcur)) / 2
        sbis = (xblk - xcur) / 2
        if fcur == 0 or abs(sbis) < delta:
            return xcur
        if abs(spre) > delta and abs(fcur) < abs(fpre):
            if xpre == xblk:
                stry = -fcur * (xcur - xpre) / (fcur - fpre)
            else:
                dpre = (fpre - fcur) / (xpre - xcur)
                dblk = (fblk - fcur) / (xblk - xcur)
                stry = -fcur * (fblk * dblk - fpre * dpre) / (dblk * dpre * (fblk - fpre))
            limit = 3 * abs(sbis) - delta
            if 2 * abs(stry) < (abs(spre) if abs(spre) < limit else limit):
                spre, scur = scur, stry
            else:
                spre = scur = sbis
        else:
            spre = scur = sbis
        xpre, fpre = xcur, fcur
        if abs(scur) > delta:
            xcur += scur
        else:
            xcur += delta if sbis > 0 else -delta
        fcur = float((yield xcur))
    raise RuntimeError(f"the root search did not converge in {iterations} steps, last at {xcur!r}")


def run_searches(searches, evaluate):
    """Drive brent_search generators together; evaluate(indices, points) returns the values at the points."""
    roots = [None] * len(searches)
    waiting = {}
    for index, search in enumerate(searches):
        try:
            waiting[index] = next(search)
        except StopIteration as stop:
            roots[index] = stop.value
    while waiting:
        indices = list(waiting)
        values = evaluate(indices, [waiting[index] for index in indices])
        for index, value in zip(indices, values):
            try:
                waiting[index] = searches[index].send(value)
            except StopIteration as stop:
                del waiting[index]
                roots[index] = stop.value
    return roots


def network_admittance(tank, request, code, frequency_hz, corner="tt", with_spiral=True, external=True):
    """Admittance into the tank node against AC ground, from a nodal solve of the bank and its bias.

    with_spiral adds the spiral and the shunt, and external the fixed capacitance, the load and the output
    match that the tank was designed with.
    """
    code = check_code(code)
    return bank_network(tank, request).admittances([code], [frequency_hz], corner, with_spiral, external)[0]


def network_admittances(tank, request, codes, frequencies_hz, corners="tt", with_spiral=True, external=True):
    """network_admittance at many codes and frequencies (and corners) in one batched solve."""
    codes = [check_code(code) for code in codes]
    network = bank_network(tank, request, with_spiral or external)
    return network.admittances(codes, frequencies_hz, corners, with_spiral, external)


def bank_capacitance_pf(tank, request, code, frequency_hz, corner="tt"):
    return bank_capacitances_pf(tank, request, [code], frequency_hz, corner)[0]


def bank_capacitances_pf(tank, request, codes, frequency_hz, corner="tt"):
    """Capacitance of the bank and its bias alone (pF) at each code; kept, since every trial spiral asks again."""
    codes = tuple(check_code(code) for code in codes)
    network = bank_network(tank, request, whole=False)
    key = (codes, frequency_hz, corner)
    if key not in network.capacitances:
        admittances = network.admittances(codes, [frequency_hz] * len(codes), corner, False, False)
        network.capacitances[key] = admittances.imag / (2 * math.pi * frequency_hz) * 1e12
    return network.capacitances[key].copy()


# the resonance search spans at least 0.8 to 5 GHz, and half the tuning range's low end to twice its high end
SEARCH_HZ = (0.8e9, 5e9)


def search_span_hz(request):
    if not getattr(request, "tuning_ghz", ()) and not hasattr(request, "low_ghz"):
        return SEARCH_HZ
    low_ghz, high_ghz = tuning_range(request)
    return min(SEARCH_HZ[0], low_ghz / 2 * 1e9), max(SEARCH_HZ[1], high_ghz * 2 * 1e9)


def resonance_hz(tank, request, code, corner="tt", low_hz=None, high_hz=None):
    return resonances_hz(tank, request, [(code, corner)], low_hz, high_hz)[0]


def resonances_hz(tank, request, pairs, low_hz=None, high_hz=None):
    """Resonance (Hz) of the loaded tank at each (code, corner) pair, by Brent's method as scipy's brentq runs it."""
    span = search_span_hz(request)
    low_hz = span[0] if low_hz is None else low_hz
    high_hz = span[1] if high_hz is None else high_hz
    return bank_network(tank, request).resonances(pairs, low_hz, high_hz)


# public interface

SUPPLY_FIELDS = ("vcc_v", "vcc_tolerance", "vbias_v", "vbias_tolerance")


def supply_of(tank):
    """The supply figures that the tank's bias needs, as the tank entry keeps them."""
    try:
        supply = types.SimpleNamespace(**{name: float(tank["supply"][name]) for name in SUPPLY_FIELDS})
    except (KeyError, TypeError, ValueError) as error:
        raise TankError(f"tank entry has no supply figures ({error})") from None
    supply.tuning_ghz = tuple(tank.get("tuning_ghz", ()))
    return supply


def tank_impedance(tank, code, f_ghz, corner="tt"):
    """Complex impedance of the tank's own subcircuit from its node to AC ground.

    The fixed capacitance, the load and the output match that the tank was designed with are left out,
    because the amplifier's model adds them as devices of their own.
    """
    return complex(1 / network_admittance(tank, supply_of(tank), code, f_ghz * 1e9, corner, external=False))


def loaded_impedance(tank, code, f_ghz, corner="tt"):
    """Impedance of the tank node with the fixed capacitance, the load and the output match in place."""
    return complex(1 / network_admittance(tank, supply_of(tank), code, f_ghz * 1e9, corner))


def tank_code(tank, f_ghz):
    """The code whose resonance at tt lies nearest f_ghz; raises beyond half a step outside the range."""
    resonances = tank.get("f0_ghz_per_code")
    if not isinstance(resonances, list) or len(resonances) != CODES:
        raise TankError("tank entry has no list of 32 resonances (f0_ghz_per_code)")
    if isinstance(f_ghz, bool) or not isinstance(f_ghz, (int, float)) or not math.isfinite(f_ghz):
        raise TankError(f"frequency {f_ghz!r} is not a number of GHz")
    distances = [abs(f0 - f_ghz) for f0 in resonances]
    code = int(np.argmin(distances))
    neighbours = [resonances[k] for k in (code - 1, code + 1) if 0 <= k < CODES]
    half_step = max(abs(resonances[code] - f0) for f0 in neighbours) / 2
    if distances[code] > half_step:
        raise TankError(f"{f_ghz} GHz lies outside the tuning range of {tank.get('name', 'the tank')} "
                        f"({min(resonances):.4f} to {max(resonances):.4f} GHz)")
    return code


def terminal_voltage_v(tank, request, corner):
    """Largest DC voltage across a unit's oxide at the corner, in either state."""
    return max(abs(v) for v in plateau_vgb(tank, request, corner))


def check_terminals(values, limit=TERMINAL_LIMIT_V):
    """Raise if any corner's oxide voltage exceeds the limit; returns the greatest and its corner."""
    if not isinstance(values, dict) or not values:
        raise TankError("no oxide voltages to check")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TankError(f"oxide voltage at {corner} is not a number: {value!r}")
    value, corner = max((value, corner) for corner, value in values.items())
    if value > limit:
        raise TankError(f"the varactor oxide sees {value:.3f} V at {corner}, above {limit} V")
    return value, corner


def check_spiral(spiral):
    """Raise unless the generator can draw the spiral and the wide-line rule holds inside its marker."""
    w_um, s_um, d_um, turns = spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"]
    if not 2.0 <= w_um <= 30.0:
        raise TankError(f"spiral w {w_um} um lies outside 2 to 30 um")
    if d_um < minimum_diameter_um(w_um, s_um, turns):
        raise TankError(f"spiral d {d_um} um is below the generator's least diameter for w {w_um} um, s {s_um} um")
    outer = outer_diameter_um(w_um, s_um, d_um, turns)
    if outer + 2 * MARKER_MARGIN_UM > MARKER_LIMIT_UM:
        raise TankError(f"spiral marker of {outer + 2 * MARKER_MARGIN_UM:.2f} um exceeds {MARKER_LIMIT_UM:g} um")
    if w_um > WIDE_LINE_UM and outer * (math.sqrt(2) - 1) > WIDE_RUN_UM and s_um < WIDE_SPACE_UM:
        raise TankError(f"spiral lines of {w_um} um with sides over {WIDE_RUN_UM:g} um need {WIDE_SPACE_UM:g} um "
                        f"of space, not {s_um} um")
    return spiral


def coupling_caps(c_pf):
    """Equal cap_cmim devices in parallel, as few as the kit's largest device allows, of c_pf or more."""
    return dict(_coupling_caps(c_pf))


@functools.lru_cache(maxsize=1024)
def _coupling_caps(c_pf):
    count = math.ceil(c_pf / COUPLING_LARGEST_PF)
    piece = passives.cmim(c_pf / count)
    while passives.cmim_capacitance(piece["w_um"], piece["l_um"]) * 1e12 * count < c_pf:
        piece = passives.cmim(piece["c_pf"] + 0.002)
    return dict(piece, count=count)


def _bits(unit):
    bits = []
    for bit in range(BITS):
        devices = unit["lsb_devices"] * 2 ** bit
        largest_pf = devices * unit["c_on_max_pf"]
        bits.append({"bit": bit, "devices": devices,
                     "coupling": coupling_caps(COUPLING_RATIO * largest_pf),
                     "bias": passives.rppd(BIAS_OHM, BIAS_WIDTH_UM),
                     "decoupling": coupling_caps(COUPLING_RATIO * largest_pf),
                     "feed": passives.rppd(FEED_OHM, FEED_WIDTH_UM)})
    return bits


def _divider(request):
    bottom = DIVIDER_OHM * DIVIDER_NODE_V / request.vcc_v
    return {"top": passives.rppd(DIVIDER_OHM - bottom, DIVIDER_WIDTH_UM),
            "bottom": passives.rppd(bottom, DIVIDER_WIDTH_UM)}


def _largest_on_ff(l_um, finger_um, ng, vgb_values):
    return max(varactor.curve(_table(), corner, l_um, finger_um, ng).at(vgb)[0]
               for corner in CORNERS for vgb in vgb_values)


def _trial(name, unit, fixed_pf, load_ohm, supply, divider, output_match):
    return {"name": name, "unit": unit, "spiral": {"c_end_pf": 0.0}, "fixed_pf": fixed_pf, "load_ohm": load_ohm,
            "supply": supply, "divider": divider, "bits": _bits(unit), "shunt": None,
            "output_match": dict(output_match) if output_match else None}


RANGE_PAIRS = tuple((code, corner) for corner in CORNERS for code in (0, CODES - 1))


def _ranges(tank, request):
    roots = iter(resonances_hz(tank, request, RANGE_PAIRS))
    result = {}
    for corner in CORNERS:
        high = next(roots) / 1e9
        low = next(roots) / 1e9
        result[corner] = [round(low, 4), round(high, 4)]
    return result


def coverage_misses(ranges, largest_step_ghz, request):
    """What a bank of these ranges (GHz, code 31 and code 0 per corner) and largest step fails to cover.

    At tt the range must reach past the tuning range by the margin at both ends, at every corner it must
    reach every profile centre by half the mean step at tt, and the largest step must stay within its
    share of the narrowest profile band. An empty list means the bank covers.
    """
    low_ghz, high_ghz = tuning_range(request)
    centres = [centre for _, centre in profile_centres(request)]
    tt_low, tt_high = ranges["tt"]
    step = (tt_high - tt_low) / (CODES - 1)
    misses = []
    if tt_low > low_ghz * (1 - RANGE_MARGIN):
        misses.append(f"code 31 at tt tunes to {tt_low:.4f} GHz, above {low_ghz * (1 - RANGE_MARGIN):.4f} GHz")
    if tt_high < high_ghz * (1 + RANGE_MARGIN):
        misses.append(f"code 0 at tt tunes to {tt_high:.4f} GHz, below {high_ghz * (1 + RANGE_MARGIN):.4f} GHz")
    for corner, (low, high) in ranges.items():
        if low > min(centres) - step / 2:
            misses.append(f"code 31 at {corner} tunes to {low:.4f} GHz, short of {min(centres)} GHz")
        if high < max(centres) + step / 2:
            misses.append(f"code 0 at {corner} tunes to {high:.4f} GHz, short of {max(centres)} GHz")
    if largest_step_ghz > STEP_SHARE * narrowest_band_ghz(request):
        misses.append(f"the largest step of {1e3 * largest_step_ghz:.1f} MHz exceeds "
                      f"{1e3 * STEP_SHARE * narrowest_band_ghz(request):.1f} MHz")
    return misses


def _covers(tank, request):
    # most units miss at tt already, and a miss there is a miss of the whole check
    low, high = resonances_hz(tank, request, ((CODES - 1, "tt"), (0, "tt")))
    typical = {"tt": [round(low / 1e9, 4), round(high / 1e9, 4)]}
    if coverage_misses(typical, 0.0, request):
        return False, typical
    resonances_hz(tank, request, RANGE_PAIRS + ((1, "tt"), (2, "tt")))
    ranges = _ranges(tank, request)
    largest = max(resonance_hz(tank, request, code) - resonance_hz(tank, request, code + 1)
                  for code in (0, 1)) / 1e9
    return not coverage_misses(ranges, largest, request), ranges


def _centred_inductance(tank, request):
    """Spiral inductance that puts the geometric middle of codes 0 and 31 on that of the tuning range."""
    low_ghz, high_ghz = tuning_range(request)
    middle = math.sqrt(low_ghz * high_ghz) * 1e9
    omega = 2 * math.pi * middle
    capacitance = []
    external_pf = tank["fixed_pf"]
    if tank.get("output_match"):
        from cestune.sizing import output_match
        external_pf += output_match.tap_admittance(tank["output_match"], middle).imag / omega * 1e12
    for bank_pf in bank_capacitances_pf(tank, request, (0, CODES - 1), middle):
        c_pf = bank_pf + external_pf
        capacitance.append((c_pf + tank["spiral"]["c_end_pf"]) * 1e-12)
    return 1 / (omega ** 2 * math.sqrt(capacitance[0] * capacitance[1])) * 1e9


def design_tank(name, fixed_pf, load_ohm, request, target_ohm=None, output_match=None, unit=None):
    """Spiral, varactor bank and bias of one tank.

    fixed_pf is the capacitance at the tank node from outside the tank at tt, and load_ohm the parallel
    resistance there (None for none). With target_ohm, a shunt rppd from the tank node to vcc brings the
    tank resistance at the profile centre nearest the middle of the tuning range down to it. output_match
    holds the capacitances of the output match of tank two (the "values" of
    output_match.design_output_match), which then loads the tank. unit (l_um, finger_um, ng, lsb_devices)
    restricts the search to one varactor unit.
    """
    if isinstance(fixed_pf, bool) or not isinstance(fixed_pf, (int, float)) or not math.isfinite(fixed_pf) \
            or fixed_pf < 0:
        raise TankError(f"fixed capacitance {fixed_pf!r} pF is not a number of zero or more")
    if load_ohm is not None and (isinstance(load_ohm, bool) or not isinstance(load_ohm, (int, float))
                                 or not load_ohm > 0):
        raise TankError(f"load resistance {load_ohm!r} ohm is not positive")
    low_ghz, high_ghz = tuning_range(request)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    divider = _divider(request)
    high = [bias_node_v({"divider": divider}, supplies(request, corner)[0]) - supplies(request, corner)[1]
            for corner in CORNERS]
    supply = {"vcc_v": request.vcc_v, "vcc_tolerance": request.vcc_tolerance, "vbias_v": request.vbias_v,
              "vbias_tolerance": request.vbias_tolerance}

    best = None
    candidates = sorted({key[1:] for key in _table() if key[0] == "tt" and key[1] in VARACTOR_LENGTHS_UM})
    for lsb_devices in LSB_DEVICES:
        scored = []
        for l_um, finger_um, ng in candidates:
            if unit is not None and (l_um, finger_um, ng, lsb_devices) != tuple(unit):
                continue
            entry = {"l_um": l_um, "finger_um": finger_um, "ng": ng, "w_um": round(finger_um * ng, 4),
                     "rf_mode": varactor.RF_MODE, "lsb_devices": lsb_devices,
                     "c_on_max_pf": round(_largest_on_ff(l_um, finger_um, ng, high) * 1e-3, 7)}
            try:
                trial = _trial(name, entry, float(fixed_pf), load_ohm, supply, divider, output_match)
                trial["tuning_ghz"] = [low_ghz, high_ghz]
                for _ in range(3):
                    inductance = _centred_inductance(trial, request)
                    trial["spiral"] = spiral_for(inductance, middle_hz)
                resistance = 1 / network_admittance(trial, request, CODES // 2, middle_hz).real
            except (TankError, ValueError):
                continue
            # with a target, a smaller spiral that still clears it by the headroom is worth more than Q
            if target_ohm is not None and resistance >= TARGET_HEADROOM * target_ohm:
                score = (1, -trial["spiral"]["marker_um"])
            else:
                score = (0, resistance)
            scored.append((score, trial))

        # the coverage takes the most time, so it is checked from the best score down; the first unit that
        # covers has the best score of all that do, and the stable sort keeps the earlier of equal scores
        for score, trial in sorted(scored, key=lambda entry: entry[0], reverse=True):
            try:
                covered, _ = _covers(trial, request)
            except (TankError, ValueError):
                continue
            if covered:
                best = (score, trial)
                break
        if best is not None:
            break
    if best is None:
        raise TankError(f"no varactor unit and spiral tune {name} over {low_ghz} to {high_ghz} GHz at every corner")
    tank = best[1]

    if target_ohm is not None:
        tank["shunt"] = _shunt(tank, request, target_ohm)

    return finish(tank, request)


def middle_centre_ghz(request):
    """The profile centre nearest the geometric middle of the tuning range."""
    low_ghz, high_ghz = tuning_range(request)
    middle = math.sqrt(low_ghz * high_ghz)
    return min((abs(centre - middle), centre) for _, centre in profile_centres(request))[1]


def _shunt(tank, request, target_ohm):
    centre = middle_centre_ghz(request)
    code = nearest_code(tank, request, centre)
    own = 1 / network_admittance(tank, request, code, centre * 1e9).real
    if own <= target_ohm:
        return None
    return passives.rppd(1 / (1 / target_ohm - 1 / own), passives.RPPD_MINIMUM_WIDTH_UM * 2)


TT_PAIRS = tuple((code, "tt") for code in range(CODES))


def nearest_code(tank, request, f_ghz):
    resonances = [root / 1e9 for root in resonances_hz(tank, request, TT_PAIRS)]
    return int(np.argmin([abs(f0 - f_ghz) for f0 in resonances]))


def finish(tank, request):
    """Fill in the figures of a designed tank: C and resonance per code, ranges, profiles, stress."""
    low_ghz, high_ghz = tuning_range(request)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    resonances_hz(tank, request, TT_PAIRS + RANGE_PAIRS)
    resonances = [round(root / 1e9, 5) for root in resonances_hz(tank, request, TT_PAIRS)]
    tank["f0_ghz_per_code"] = resonances
    tank["c_per_code_pf"] = [round(value, 5) for value in bank_capacitances_pf(tank, request, range(CODES), middle_hz)]
    tank["range_ghz"] = _ranges(tank, request)
    steps = np.abs(np.diff(resonances)) * 1e3
    tank["step_mhz"] = {"mean": round(float(np.mean(steps)), 2), "largest": round(float(np.max(steps)), 2)}

    curve = unit_curve(tank, "tt")
    low_vgb, high_vgb = plateau_vgb(tank, request, "tt")
    tank["plateaus"] = {
        "vgb_code0_v": round(low_vgb, 4), "vgb_code1_v": round(high_vgb, 4),
        "c_unit_code0_pf": round(curve.at(low_vgb)[0] * 1e-3, 7), "q_unit_code0": round(curve.at(low_vgb)[1], 2),
        "c_unit_code1_pf": round(curve.at(high_vgb)[0] * 1e-3, 7), "q_unit_code1": round(curve.at(high_vgb)[1], 2),
    }
    tank["bias_node_v"] = round(bias_node_v(tank, request.vcc_v), 4)
    tank["terminal_max_v"] = {corner: round(terminal_voltage_v(tank, request, corner), 4) for corner in CORNERS}
    check_terminals(tank["terminal_max_v"])
    tank["swing_room_v"] = round(TERMINAL_LIMIT_V - max(tank["terminal_max_v"].values()), 4)

    inductance = tank["spiral"]["l_nh"] * 1e-9
    tank["profiles"] = []
    for name, centre in profile_centres(request):
        code = tank_code(tank, centre)
        f0 = resonances[code]
        resistance = 1 / network_admittance(tank, request, code, f0 * 1e9).real
        tank["profiles"].append({
            "name": name, "centre_ghz": centre, "code": code, "f0_ghz": f0,
            "rp_ohm": round(float(resistance), 2),
            "loaded_q": round(float(resistance / (2 * math.pi * f0 * 1e9 * inductance)), 3),
        })
    tank["code_per_profile"] = {entry["name"]: entry["code"] for entry in tank["profiles"]}
    return tank


# check against the kit models

SPICE_LIBRARIES = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs"),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs"),
    "fast_hot": ("mos_ff", "res_bcs", "cap_bcs"),
}
INDUCTOR_LIBRARY = pathlib.Path(__file__).resolve().parents[1] / "spice" / "inductor2.lib"


def render(tank, name=None, source="cestune.sizing.tanks"):
    """The tank's subcircuit from the netlist template."""
    name = name or tank["name"]
    template = netlist.environment(()).get_template("tank.spice.j2")
    return template.render(name=name, block=tank, source=source, micron=netlist.micron)


def _micron(value):
    if not value.lower().endswith("u"):
        raise ValueError(f"{value!r} is not a length in um")
    number = float(value[:-1])
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{value!r} is not a positive length")
    return number


def decoupling_misses(tank, text):
    """What the tank's subcircuit in text lacks on the code line of each bit.

    The source, drain and n-well of every varactor of a bit must sit on one node apart from the port
    code[i]. That node needs cap_cmim to gnd of at least ten times the bit's largest varactor capacitance
    (its device count times c_on_max_pf of the unit), in pieces of COUPLING_LARGEST_PF or less, and one rppd
    of FEED_MINIMUM_OHM or more from code[i]. Nothing else may touch code[i]. An empty list means every bit
    passes.
    """
    from cestune.netlist import lna

    name = tank.get("name")
    try:
        unit_pf = float(tank["unit"]["c_on_max_pf"])
    except (KeyError, TypeError, ValueError):
        raise TankError(f"tank entry {name!r} gives no c_on_max_pf of its unit") from None
    if not math.isfinite(unit_pf) or unit_pf <= 0:
        raise TankError(f"tank entry {name!r} has the unit capacitance {unit_pf!r} pF")
    try:
        definitions = lna.subcircuits(text)
        if name not in definitions:
            raise TankError(f"no .subckt {name} to check")
        instances = [lna.instance(line) for line in definitions[name][1]]
    except lna.NetlistError as error:
        raise TankError(f"{name}: {error}") from None

    misses = []
    for bit in range(BITS):
        port = f"code[{bit}]"
        varactors = [entry for entry in instances if entry[0].startswith(f"XV{bit}_")]
        if not varactors:
            misses.append(f"bit {bit} has no varactor")
            continue
        if any(len(nodes) != 4 for _, nodes, _, _ in varactors):
            raise TankError(f"{name}: a varactor of bit {bit} has not four terminals")
        wells = {node for _, nodes, _, _ in varactors for node in (nodes[0], nodes[2], nodes[3])}
        if len(wells) != 1:
            misses.append(f"bit {bit} has its varactors on the nodes {' '.join(sorted(wells))}")
            continue
        well = wells.pop()
        if well == port:
            misses.append(f"bit {bit} has its varactors on the port {port}")
            continue

        pieces = []
        for label, nodes, model, parameters in instances:
            if model == "cap_cmim" and sorted(nodes) == sorted([well, "gnd"]):
                try:
                    w_um, l_um = _micron(parameters["w"]), _micron(parameters["l"])
                except (KeyError, ValueError) as error:
                    raise TankError(f"{label} has no readable w and l ({error})") from None
                pieces.append(passives.cmim_capacitance(w_um, l_um) * 1e12)
        required = COUPLING_RATIO * len(varactors) * unit_pf
        if sum(pieces) < required:
            misses.append(f"bit {bit} has {sum(pieces):.4f} pF of decoupling at {well}, below {required:.4f} pF")
        if any(piece > COUPLING_LARGEST_PF for piece in pieces):
            misses.append(f"bit {bit} has a decoupling piece of {max(pieces):.3f} pF, above "
                          f"{COUPLING_LARGEST_PF:g} pF")

        feeds = [entry for entry in instances if entry[2] == "rppd" and sorted(entry[1][:2]) == sorted([port, well])]
        if len(feeds) != 1:
            misses.append(f"bit {bit} has {len(feeds)} rppd from {port} to {well}, not one")
        else:
            label, _, _, parameters = feeds[0]
            try:
                ohm = passives.rppd_resistance(_micron(parameters["w"]), _micron(parameters["l"]))
            except (KeyError, ValueError) as error:
                raise TankError(f"{label} has no readable w and l ({error})") from None
            if ohm < FEED_MINIMUM_OHM:
                misses.append(f"bit {bit} is fed through {ohm:.0f} ohm, below {FEED_MINIMUM_OHM:.0f} ohm")
        feed_labels = {entry[0] for entry in feeds}
        others = [label for label, nodes, _, _ in instances if port in nodes and label not in feed_labels]
        if others:
            misses.append(f"{port} also reaches {' '.join(others)}")
    return misses


def spice_deck(tank, request, code, corner="tt", subcircuit=None):
    """An .ac deck that prints the resonance of the rendered tank, with its fixed C and load to vcc."""
    code = check_code(code)
    mos, res, cap = SPICE_LIBRARIES[corner]
    vcc, vbias = supplies(request, corner)
    temperature = CORNER_PASSIVES[corner][2]
    lines = [f"{tank['name']} resonance at code {code}, {corner}",
             f".lib cornerMOSlv.lib {mos}", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
             f".include {INDUCTOR_LIBRARY}", f".temp {temperature:g}",
             subcircuit if subcircuit is not None else render(tank),
             f"vcc vcc 0 {vcc:.6g}"]
    for bit in range(BITS):
        lines.append(f"vcode{bit} code{bit} 0 {vbias if code >> bit & 1 else 0:.6g}")
    lines.append(f"cfixed t vcc {tank['fixed_pf']:.6g}p")
    if tank.get("load_ohm"):
        lines.append(f"rload t vcc {tank['load_ohm']:.6g}")
    if tank.get("output_match"):
        from cestune.sizing import output_match
        devices, bleed, values = output_match._drawn(tank["output_match"])
        for name, nodes in (("c_top", "t tap"), ("c_bottom", "tap 0"), ("c_series", "tap out")):
            lines.append(f"x{name} {nodes} cap_cmim w={devices[name]['w_um']}u l={devices[name]['l_um']}u")
        lines += [f"xbleed tap 0 0 rppd w={bleed['w_um']}u l={bleed['l_um']}u b=0 ps=0.18u",
                  f"rmatchload out 0 {values['load_ohm']:.6g}"]
    lines += ["idrive 0 t dc 0 ac 1",
              "xtank t vcc 0 " + " ".join(f"code{bit}" for bit in reversed(range(BITS))) + f" {tank['name']}",
              ".control", "set num_threads=1", "ac lin 1201 {:g}g {:g}g".format(*(hz / 1e9 for hz in search_span_hz(request))),
              "let reactance = imag(v(t))",
              "meas ac f0 when reactance=0 fall=1", "let f0_ghz = f0 / 1e9", "print f0_ghz", ".endc", ".end", ""]
    return "\n".join(lines)


def spice_resonance_ghz(tank, request, code, folder, corner="tt"):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    name = f"{tank['name']}_code{code}_{corner}"
    found = characterise.values(characterise.run_deck(folder, name, spice_deck(tank, request, code, corner)))
    if "f0_ghz" not in found:
        raise TankError(f"ngspice printed no resonance for {name}")
    return found["f0_ghz"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = pathlib.Path(argv[0] if argv else "build")
    document = json.loads((build / "sizing" / "sizing.json").read_text())
    demand = request_reader.read(document.get("request", {}).get("path") if isinstance(document.get("request"), dict)
                                 else None)
    folder = build / "scratch_tanks" / "check"
    for name in ("tank_one", "tank_two"):
        if name not in document:
            print(f"{name}: not in the sizing")
            continue
        tank = document[name]
        for corner in CORNERS:
            for code in (0, CODES - 1):
                model = resonance_hz(tank, demand, code, corner) / 1e9
                spice = spice_resonance_ghz(tank, demand, code, folder, corner)
                print(f"{name} {corner} code {code}: model {model:.4f} GHz, ngspice {spice:.4f} GHz, "
                      f"{100 * (model / spice - 1):+.2f} percent")
    return 0


if __name__ == "__main__":
    sys.exit(main())

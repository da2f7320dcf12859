"""The nodal model of a tank's varactor bank, bias and spiral at any code, frequency and corner."""

import copy
import functools
import math
import types

import numpy as np

from cestune import corners, process
from cestune import spiral as spiral_model
from cestune.sizing import passives, varactor

BITS = 5
CODES = 2 ** BITS

CMIM_SERIES_OHM = 0.055
RPPD_HEAD_UM = 0.86
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_EDGE_F_PER_UM = 25e-18
SUPPLY_FIELDS = ("vcc_v", "vcc_tolerance", "vbias_v", "vbias_tolerance")


class TankError(ValueError):
    pass


@functools.cache
def varactor_table():
    return varactor.read_table()


def supplies(request, corner):
    """vcc and vbias at the corner, each the request's figure moved by its tolerance in the corner's direction."""
    vcc = request.vcc_v * (1 + corners.supply_step(corner) * request.vcc_tolerance)
    vbias = request.vbias_v * (1 + corners.bias_step(corner) * request.vbias_tolerance)
    return vcc, vbias


def tuning_range(request):
    band = request.tuning_ghz or (request.low_ghz, request.high_ghz)
    return float(band[0]), float(band[1])


def spiral_geometry(spiral):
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
    return varactor.curve(varactor_table(), corner, unit["l_um"], unit["finger_um"], unit["ng"])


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
    table = varactor_table()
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
            cap_scale, metal, temperature = passives.at_corner(corner)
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
            geometry = spiral_geometry(self.spiral)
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


# a designed tank from its own entry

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

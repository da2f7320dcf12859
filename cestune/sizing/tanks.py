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

import functools
import json
import math
import pathlib
import sys
import types

import numpy as np
from scipy.optimize import brentq

from cestune import netlist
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


def spiral_for(inductance_nh, frequency_hz):
    """The spiral of the given inductance with the highest Q at frequency_hz that the generator can draw."""
    best = None
    for w_um in SPIRAL_WIDTHS_UM:
        s_um = spiral_space(w_um)
        for turns in SPIRAL_TURNS:
            smallest = minimum_diameter_um(w_um, s_um, turns)
            largest = MARKER_LIMIT_UM - 2 * MARKER_MARGIN_UM - outer_diameter_um(w_um, s_um, 0.0, turns)
            if largest <= smallest:
                continue

            def error(d_um):
                geometry = spiral_model.from_micrometres(w_um, s_um, d_um, turns)
                return spiral_model.inductance(geometry) * 1e9 - inductance_nh

            if error(smallest) > 0 or error(largest) < 0:
                continue
            d_um = round(round(brentq(error, smallest, largest) / SPIRAL_GRID_UM) * SPIRAL_GRID_UM, 2)
            d_um = max(d_um, smallest)
            try:
                check_spiral({"w_um": w_um, "s_um": s_um, "d_um": d_um, "turns": turns})
            except TankError:
                continue
            geometry = spiral_model.from_micrometres(w_um, s_um, d_um, turns)
            quality = (2 * math.pi * frequency_hz * spiral_model.inductance(geometry)
                       / spiral_model.resistance(geometry, frequency_hz))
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


def unit_admittance(c_ff, quality, frequency_hz):
    """A series RC fitted to the table's parallel C and Q: C stays, the loss grows with the square of f."""
    omega = 2 * math.pi * frequency_hz
    omega_table = 2 * math.pi * varactor.FREQUENCY_HZ
    series_f = c_ff * 1e-15 * (1 + 1 / quality ** 2)
    series_ohm = 1 / (omega_table * series_f * quality)
    return 1 / (series_ohm + 1 / (1j * omega * series_f))


def network_admittance(tank, request, code, frequency_hz, corner="tt", with_spiral=True, external=True):
    """Admittance into the tank node against AC ground, from a nodal solve of the bank and its bias.

    with_spiral adds the spiral and the shunt, and external the fixed capacitance, the load and the output
    match that the tank was designed with.
    """
    code = check_code(code)
    cap_scale, metal, temperature = CORNER_PASSIVES[corner]
    omega = 2 * math.pi * frequency_hz
    curve = unit_curve(tank, corner)
    low_vgb, high_vgb = plateau_vgb(tank, request, corner)
    states = {False: curve.at(low_vgb), True: curve.at(high_vgb)}

    size = 2 + 2 * BITS
    matrix = np.zeros((size, size), dtype=complex)
    bias = 1 + 2 * BITS

    def connect(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    def cmim(entry):
        return entry["count"] / (CMIM_SERIES_OHM + 1 / (1j * omega * entry["c_pf"] * 1e-12 * cap_scale))

    for bit, entry in enumerate(tank["bits"]):
        gate = 1 + bit
        well = 1 + BITS + bit
        connect(0, gate, cmim(entry["coupling"]))
        c_ff, quality = states[bool(code >> bit & 1)]
        connect(gate, well, entry["devices"] * unit_admittance(c_ff, quality, frequency_hz))
        connect(gate, bias, 1 / entry["bias"]["ohm"])
        end = 1j * omega * rppd_end_capacitance_f(entry["bias"])
        connect(gate, None, end)
        connect(bias, None, end)

        # the far end of the feed sits on the code line, which is AC ground
        connect(well, None, cmim(entry["decoupling"]))
        connect(well, None, 1 / entry["feed"]["ohm"] + 1j * omega * rppd_end_capacitance_f(entry["feed"]))
    divider = tank["divider"]
    connect(bias, None, 1 / divider["top"]["ohm"] + 1 / divider["bottom"]["ohm"]
            + 1j * omega * (rppd_end_capacitance_f(divider["top"]) + rppd_end_capacitance_f(divider["bottom"])))

    if with_spiral:
        geometry = _geometry(tank["spiral"])
        series = (spiral_model.resistance(geometry, frequency_hz, metal, temperature)
                  + 1j * omega * spiral_model.inductance(geometry))
        connect(0, None, 1 / series + 1j * omega * spiral_model.oxide_capacitance(geometry) / 2)
        if tank.get("shunt"):
            connect(0, None, 1 / tank["shunt"]["ohm"] + 1j * omega * rppd_end_capacitance_f(tank["shunt"]))
    if external:
        connect(0, None, 1j * omega * tank["fixed_pf"] * 1e-12)
        if tank.get("load_ohm"):
            connect(0, None, 1 / tank["load_ohm"])
        if tank.get("output_match"):
            from cestune.sizing import output_match
            connect(0, None, output_match.tap_admittance(tank["output_match"], frequency_hz, cap_scale))

    excitation = np.zeros(size, dtype=complex)
    excitation[0] = 1.0
    return 1 / np.linalg.solve(matrix, excitation)[0]


def bank_capacitance_pf(tank, request, code, frequency_hz, corner="tt"):
    admittance = network_admittance(tank, request, code, frequency_hz, corner, with_spiral=False, external=False)
    return admittance.imag / (2 * math.pi * frequency_hz) * 1e12


def resonance_hz(tank, request, code, corner="tt", low_hz=0.8e9, high_hz=5e9):
    def susceptance(frequency_hz):
        return network_admittance(tank, request, code, frequency_hz, corner).imag

    if susceptance(low_hz) * susceptance(high_hz) > 0:
        raise TankError(f"{tank['name']} code {code} has no resonance between {low_hz / 1e9:g} and "
                        f"{high_hz / 1e9:g} GHz at {corner}")
    return brentq(susceptance, low_hz, high_hz, xtol=1e3)


# public interface

SUPPLY_FIELDS = ("vcc_v", "vcc_tolerance", "vbias_v", "vbias_tolerance")


def supply_of(tank):
    """The supply figures that the tank's bias needs, as the tank entry keeps them."""
    try:
        return types.SimpleNamespace(**{name: float(tank["supply"][name]) for name in SUPPLY_FIELDS})
    except (KeyError, TypeError, ValueError) as error:
        raise TankError(f"tank entry has no supply figures ({error})") from None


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


def _ranges(tank, request):
    result = {}
    for corner in CORNERS:
        high = resonance_hz(tank, request, 0, corner) / 1e9
        low = resonance_hz(tank, request, CODES - 1, corner) / 1e9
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
    for code in (0, CODES - 1):
        c_pf = bank_capacitance_pf(tank, request, code, middle) + external_pf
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
        for l_um, finger_um, ng in candidates:
            if unit is not None and (l_um, finger_um, ng, lsb_devices) != tuple(unit):
                continue
            entry = {"l_um": l_um, "finger_um": finger_um, "ng": ng, "w_um": round(finger_um * ng, 4),
                     "rf_mode": varactor.RF_MODE, "lsb_devices": lsb_devices,
                     "c_on_max_pf": round(_largest_on_ff(l_um, finger_um, ng, high) * 1e-3, 7)}
            try:
                trial = _trial(name, entry, float(fixed_pf), load_ohm, supply, divider, output_match)
                for _ in range(3):
                    inductance = _centred_inductance(trial, request)
                    trial["spiral"] = spiral_for(inductance, middle_hz)
                covered, _ = _covers(trial, request)
            except (TankError, ValueError):
                continue
            if not covered:
                continue
            resistance = 1 / network_admittance(trial, request, CODES // 2, middle_hz).real
            # with a target, a smaller spiral that still clears it by the headroom is worth more than Q
            if target_ohm is not None and resistance >= TARGET_HEADROOM * target_ohm:
                score = (1, -trial["spiral"]["marker_um"])
            else:
                score = (0, resistance)
            if best is None or score > best[0]:
                best = (score, trial)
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


def nearest_code(tank, request, f_ghz):
    resonances = [resonance_hz(tank, request, code) / 1e9 for code in range(CODES)]
    return int(np.argmin([abs(f0 - f_ghz) for f0 in resonances]))


def finish(tank, request):
    """Fill in the figures of a designed tank: C and resonance per code, ranges, profiles, stress."""
    low_ghz, high_ghz = tuning_range(request)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    resonances = [round(resonance_hz(tank, request, code) / 1e9, 5) for code in range(CODES)]
    tank["f0_ghz_per_code"] = resonances
    tank["c_per_code_pf"] = [round(bank_capacitance_pf(tank, request, code, middle_hz), 5) for code in range(CODES)]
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
              ".control", "set num_threads=1", "ac lin 1201 0.8g 5g", "let reactance = imag(v(t))",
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

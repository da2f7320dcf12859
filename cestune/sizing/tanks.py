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
import math

import numpy as np

from cestune import corners
from cestune.sizing import passives, tank_model, tank_spiral, varactor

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
TERMINAL_LIMIT_V = 1.32

# the tuning range at tt is widened by this fraction at both ends, and every corner must reach the profile
# centres by half a step
RANGE_MARGIN = 0.02
# the largest step (at code 0) against the narrowest profile band, so that the nearest code puts the peak
# within 30 percent of the band from its centre
STEP_SHARE = 0.6
# own resistance over the target that a tank with a shunt keeps, so that the shunt sets the figure
TARGET_HEADROOM = 1.25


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


def tank_code(tank, f_ghz):
    """The code whose resonance at tt lies nearest f_ghz; raises beyond half a step outside the range."""
    resonances = tank.get("f0_ghz_per_code")
    if not isinstance(resonances, list) or len(resonances) != tank_model.CODES:
        raise tank_model.TankError("tank entry has no list of 32 resonances (f0_ghz_per_code)")
    if isinstance(f_ghz, bool) or not isinstance(f_ghz, (int, float)) or not math.isfinite(f_ghz):
        raise tank_model.TankError(f"frequency {f_ghz!r} is not a number of GHz")
    distances = [abs(f0 - f_ghz) for f0 in resonances]
    code = int(np.argmin(distances))
    neighbours = [resonances[k] for k in (code - 1, code + 1) if 0 <= k < tank_model.CODES]
    half_step = max(abs(resonances[code] - f0) for f0 in neighbours) / 2
    if distances[code] > half_step:
        raise tank_model.TankError(f"{f_ghz} GHz lies outside the tuning range of {tank.get('name', 'the tank')} "
                                   f"({min(resonances):.4f} to {max(resonances):.4f} GHz)")
    return code


def terminal_voltage_v(tank, request, corner):
    """Largest DC voltage across a unit's oxide at the corner, in either state."""
    return max(abs(v) for v in tank_model.plateau_vgb(tank, request, corner))


def check_terminals(values, limit=TERMINAL_LIMIT_V):
    """Raise if any corner's oxide voltage exceeds the limit; returns the greatest and its corner."""
    if not isinstance(values, dict) or not values:
        raise tank_model.TankError("no oxide voltages to check")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise tank_model.TankError(f"oxide voltage at {corner} is not a number: {value!r}")
    value, corner = max((value, corner) for corner, value in values.items())
    if value > limit:
        raise tank_model.TankError(f"the varactor oxide sees {value:.3f} V at {corner}, above {limit} V")
    return value, corner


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
    for bit in range(tank_model.BITS):
        devices = unit["lsb_devices"] * 2 ** bit
        largest_pf = devices * unit["c_on_max_pf"]
        bits.append({"bit": bit, "devices": devices,
                     "coupling": coupling_caps(COUPLING_RATIO * largest_pf),
                     "bias": passives.rppd(BIAS_OHM, BIAS_WIDTH_UM),
                     "decoupling": coupling_caps(COUPLING_RATIO * largest_pf),
                     "feed": passives.rppd(FEED_OHM, FEED_WIDTH_UM)})
    return bits


def gate_divider(request):
    """The rppd divider on vcc whose node biases the varactor gates."""
    bottom = DIVIDER_OHM * DIVIDER_NODE_V / request.vcc_v
    return {"top": passives.rppd(DIVIDER_OHM - bottom, DIVIDER_WIDTH_UM),
            "bottom": passives.rppd(bottom, DIVIDER_WIDTH_UM)}


def largest_on_capacitance_ff(l_um, finger_um, ng, vgb_values):
    """Largest capacitance (fF) of a unit over every corner at the given gate-to-well voltages."""
    return max(varactor.curve(tank_model.varactor_table(), corner, l_um, finger_um, ng).at(vgb)[0]
               for corner in corners.names() for vgb in vgb_values)


def trial_tank(name, unit, fixed_pf, load_ohm, supply, divider, output_match):
    """A tank entry of one varactor unit whose spiral is still to be chosen."""
    return {"name": name, "unit": unit, "spiral": {"c_end_pf": 0.0}, "fixed_pf": fixed_pf, "load_ohm": load_ohm,
            "supply": supply, "divider": divider, "bits": _bits(unit), "shunt": None,
            "output_match": dict(output_match) if output_match else None}


RANGE_PAIRS = tuple((code, corner) for corner in corners.names() for code in (0, tank_model.CODES - 1))


def _ranges(tank, request):
    roots = iter(tank_model.resonances_hz(tank, request, RANGE_PAIRS))
    result = {}
    for corner in corners.names():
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
    low_ghz, high_ghz = tank_model.tuning_range(request)
    centres = [centre for _, centre in profile_centres(request)]
    tt_low, tt_high = ranges["tt"]
    step = (tt_high - tt_low) / (tank_model.CODES - 1)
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


def coverage(tank, request):
    """Whether the tank covers the request at every corner, and the ranges found."""
    # most units miss at tt already, and a miss there is a miss of the whole check
    low, high = tank_model.resonances_hz(tank, request, ((tank_model.CODES - 1, "tt"), (0, "tt")))
    typical = {"tt": [round(low / 1e9, 4), round(high / 1e9, 4)]}
    if coverage_misses(typical, 0.0, request):
        return False, typical
    tank_model.resonances_hz(tank, request, RANGE_PAIRS + ((1, "tt"), (2, "tt")))
    ranges = _ranges(tank, request)
    largest = max(tank_model.resonance_hz(tank, request, code) - tank_model.resonance_hz(tank, request, code + 1)
                  for code in (0, 1)) / 1e9
    return not coverage_misses(ranges, largest, request), ranges


def centred_inductance_nh(tank, request):
    """Spiral inductance that puts the geometric middle of codes 0 and 31 on that of the tuning range."""
    low_ghz, high_ghz = tank_model.tuning_range(request)
    middle = math.sqrt(low_ghz * high_ghz) * 1e9
    omega = 2 * math.pi * middle
    capacitance = []
    external_pf = tank["fixed_pf"]
    if tank.get("output_match"):
        from cestune.sizing import output_match
        external_pf += output_match.tap_admittance(tank["output_match"], middle).imag / omega * 1e12
    for bank_pf in tank_model.bank_capacitances_pf(tank, request, (0, tank_model.CODES - 1), middle):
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
        raise tank_model.TankError(f"fixed capacitance {fixed_pf!r} pF is not a number of zero or more")
    if load_ohm is not None and (isinstance(load_ohm, bool) or not isinstance(load_ohm, (int, float))
                                 or not load_ohm > 0):
        raise tank_model.TankError(f"load resistance {load_ohm!r} ohm is not positive")
    low_ghz, high_ghz = tank_model.tuning_range(request)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    divider = gate_divider(request)
    high = [tank_model.bias_node_v({"divider": divider}, tank_model.supplies(request, corner)[0])
            - tank_model.supplies(request, corner)[1] for corner in corners.names()]
    supply = {"vcc_v": request.vcc_v, "vcc_tolerance": request.vcc_tolerance, "vbias_v": request.vbias_v,
              "vbias_tolerance": request.vbias_tolerance}

    best = None
    candidates = sorted({key[1:] for key in tank_model.varactor_table()
                         if key[0] == "tt" and key[1] in VARACTOR_LENGTHS_UM})
    for lsb_devices in LSB_DEVICES:
        scored = []
        for l_um, finger_um, ng in candidates:
            if unit is not None and (l_um, finger_um, ng, lsb_devices) != tuple(unit):
                continue
            entry = {"l_um": l_um, "finger_um": finger_um, "ng": ng, "w_um": round(finger_um * ng, 4),
                     "rf_mode": varactor.RF_MODE, "lsb_devices": lsb_devices,
                     "c_on_max_pf": round(largest_on_capacitance_ff(l_um, finger_um, ng, high) * 1e-3, 7)}
            try:
                trial = trial_tank(name, entry, float(fixed_pf), load_ohm, supply, divider, output_match)
                trial["tuning_ghz"] = [low_ghz, high_ghz]
                for _ in range(3):
                    inductance = centred_inductance_nh(trial, request)
                    trial["spiral"] = tank_spiral.spiral_for(inductance, middle_hz)
                resistance = 1 / tank_model.network_admittance(trial, request, tank_model.CODES // 2, middle_hz).real
            except (tank_model.TankError, ValueError):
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
                covered, _ = coverage(trial, request)
            except (tank_model.TankError, ValueError):
                continue
            if covered:
                best = (score, trial)
                break
        if best is not None:
            break
    if best is None:
        raise tank_model.TankError(f"no varactor unit and spiral tune {name} over {low_ghz} to {high_ghz} GHz "
                                   "at every corner")
    tank = best[1]

    if target_ohm is not None:
        tank["shunt"] = _shunt(tank, request, target_ohm)

    return finish(tank, request)


def middle_centre_ghz(request):
    """The profile centre nearest the geometric middle of the tuning range."""
    low_ghz, high_ghz = tank_model.tuning_range(request)
    middle = math.sqrt(low_ghz * high_ghz)
    return min((abs(centre - middle), centre) for _, centre in profile_centres(request))[1]


def _shunt(tank, request, target_ohm):
    centre = middle_centre_ghz(request)
    code = nearest_code(tank, request, centre)
    own = 1 / tank_model.network_admittance(tank, request, code, centre * 1e9).real
    if own <= target_ohm:
        return None
    return passives.rppd(1 / (1 / target_ohm - 1 / own), passives.RPPD_MINIMUM_WIDTH_UM * 2)


TT_PAIRS = tuple((code, "tt") for code in range(tank_model.CODES))


def nearest_code(tank, request, f_ghz):
    resonances = [root / 1e9 for root in tank_model.resonances_hz(tank, request, TT_PAIRS)]
    return int(np.argmin([abs(f0 - f_ghz) for f0 in resonances]))


def finish(tank, request):
    """Fill in the figures of a designed tank: C and resonance per code, ranges, profiles, stress."""
    low_ghz, high_ghz = tank_model.tuning_range(request)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    tank_model.resonances_hz(tank, request, TT_PAIRS + RANGE_PAIRS)
    resonances = [round(root / 1e9, 5) for root in tank_model.resonances_hz(tank, request, TT_PAIRS)]
    tank["f0_ghz_per_code"] = resonances
    capacitances = tank_model.bank_capacitances_pf(tank, request, range(tank_model.CODES), middle_hz)
    tank["c_per_code_pf"] = [round(value, 5) for value in capacitances]
    tank["range_ghz"] = _ranges(tank, request)
    steps = np.abs(np.diff(resonances)) * 1e3
    tank["step_mhz"] = {"mean": round(float(np.mean(steps)), 2), "largest": round(float(np.max(steps)), 2)}

    curve = tank_model.unit_curve(tank, "tt")
    low_vgb, high_vgb = tank_model.plateau_vgb(tank, request, "tt")
    tank["plateaus"] = {
        "vgb_code0_v": round(low_vgb, 4), "vgb_code1_v": round(high_vgb, 4),
        "c_unit_code0_pf": round(curve.at(low_vgb)[0] * 1e-3, 7), "q_unit_code0": round(curve.at(low_vgb)[1], 2),
        "c_unit_code1_pf": round(curve.at(high_vgb)[0] * 1e-3, 7), "q_unit_code1": round(curve.at(high_vgb)[1], 2),
    }
    tank["bias_node_v"] = round(tank_model.bias_node_v(tank, request.vcc_v), 4)
    tank["terminal_max_v"] = {corner: round(terminal_voltage_v(tank, request, corner), 4)
                              for corner in corners.names()}
    check_terminals(tank["terminal_max_v"])
    tank["swing_room_v"] = round(TERMINAL_LIMIT_V - max(tank["terminal_max_v"].values()), 4)

    inductance = tank["spiral"]["l_nh"] * 1e-9
    tank["profiles"] = []
    for name, centre in profile_centres(request):
        code = tank_code(tank, centre)
        f0 = resonances[code]
        resistance = 1 / tank_model.network_admittance(tank, request, code, f0 * 1e9).real
        tank["profiles"].append({
            "name": name, "centre_ghz": centre, "code": code, "f0_ghz": f0,
            "rp_ohm": round(float(resistance), 2),
            "loaded_q": round(float(resistance / (2 * math.pi * f0 * 1e9 * inductance)), 3),
        })
    tank["code_per_profile"] = {entry["name"]: entry["code"] for entry in tank["profiles"]}
    return tank


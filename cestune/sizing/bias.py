"""Bias chain of both stages: the iref input, the two 4-bit current DACs, the PMOS turn-around mirrors with
their bleeds, and the npn13G2 mirrors that they feed.

Every ratio in the chain is a whole number of equal kit devices (m on the kit device), so the code law holds
as far as the devices match. Each DAC bit is a unit sink, a series sg13_lv_nmos switch whose gate is the code bit,
and its own cascode with the gate on vbias. A series switch was chosen over a gate switch because the unit gates
then stay on the shared mirror line, which no bit loads or kicks when it changes. A cascode for each bit carries
the unit current density whatever the code, so the drain of every unit sits at the same voltage.
"""

import math

import numpy as np
from scipy.optimize import brentq

from cestune.sizing import hbt, passives

BITS = 4
CODES = 2 ** BITS

# one finger of each device, as the netlist instantiates it (m takes the count)
MIRROR_NMOS = {"w_um": 2.0, "l_um": 16.0}
SWITCH_NMOS = {"w_um": 2.0, "l_um": 0.13}
CASCODE_NMOS = {"w_um": 0.5, "l_um": 2.0}
MIRROR_PMOS = {"w_um": 2.0, "l_um": 2.0}
INPUT_PMOS = {"w_um": 2.0, "l_um": 4.0}

# iref is split over five PMOS fingers and copied 1:1 into the NMOS diode
INPUT_FINGERS = 5

# the PMOS diode finger carries about this much at the highest profile; more would leave the output device too
# little VSD at slow_cold, less would make the bleed a larger part of the current
PMOS_FINGER_UA = 8.0

# iref over five to ten NMOS fingers keeps each below 2 uA, so that its VGS stays under the drain voltage that
# the cascodes leave the units at slow_hot
NMOS_DIODE_FINGERS = range(5, 11)
UNIT_FINGERS = range(1, 7)
TURN_AROUND_RATIOS = range(2, 9)
MOST_OUTPUT_FINGERS = 64

# the node of each PMOS diode must stay below 1.32 V with no DAC current; the bleed is sized for this level at
# the highest vcc and the fast_hot PMOS
DIODE_NODE_LIMIT_V = 1.32
DIODE_NODE_MARGIN_V = 0.03
BLEED_WIDTH_UM = 0.5
# a longer bleed would be a millimetre of rppd; the DAC current is raised instead
MOST_BLEED_OHM = 300e3

# VSG of one MIRROR_PMOS finger against its current (uA, V), from ngspice op runs of the kit's models made with
# python3 -m cestune.sizing.bias_check characterise
PMOS_VSG = {
    "tt": ((0.3, 0.401), (1.0, 0.4842), (3.0, 0.6041), (6.0, 0.7172), (10.0, 0.8299), (20.0, 1.0437)),
    "slow_cold": ((0.3, 0.4778), (1.0, 0.549), (3.0, 0.6533), (6.0, 0.7522), (10.0, 0.8508), (20.0, 1.0374)),
    "slow_hot": ((0.3, 0.3871), (1.0, 0.4898), (3.0, 0.6346), (6.0, 0.7699), (10.0, 0.9038), (20.0, 1.156)),
    "fast_hot": ((0.3, 0.2862), (1.0, 0.3863), (3.0, 0.5271), (6.0, 0.6591), (10.0, 0.7908), (20.0, 1.0426)),
}

# supply, resistor sheet and temperature of each corner, as the specification's corners set them
CORNERS = {
    "tt": {"vcc": "nominal", "sheet_ohm": 260.0, "temperature_c": 27.0},
    "slow_cold": {"vcc": "low", "sheet_ohm": 286.0, "temperature_c": -40.0},
    "slow_hot": {"vcc": "low", "sheet_ohm": 286.0, "temperature_c": 125.0},
    "fast_hot": {"vcc": "high", "sheet_ohm": 234.0, "temperature_c": 125.0},
}

BOLTZMANN_OVER_CHARGE = 8.617333e-5
STAGES = ("one", "two")


class BiasError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_CHARGE * (temperature_c + 273.15)


def pmos_vsg(current_ua, corner="tt"):
    """VSG of one PMOS finger, interpolated in log(I); below the table the subthreshold slope is carried on."""
    if corner not in PMOS_VSG:
        raise BiasError(f"no PMOS figures for corner {corner}")
    if not current_ua > 0:
        raise BiasError(f"a PMOS finger current of {current_ua} uA has no VSG")
    currents, voltages = zip(*PMOS_VSG[corner])
    logarithms = np.log(currents)
    x = math.log(current_ua)
    if x < logarithms[0]:
        slope = (voltages[1] - voltages[0]) / (logarithms[1] - logarithms[0])
        return voltages[0] + slope * (x - logarithms[0])
    if x > logarithms[-1]:
        raise BiasError(f"{current_ua:.3g} uA is above the PMOS figures ({currents[-1]} uA a finger)")
    return float(np.interp(x, logarithms, voltages))


def pmos_current_ua(vsg_v, corner="tt"):
    """Inverse of pmos_vsg."""
    low, high = 1e-6, PMOS_VSG[corner][-1][0]
    if vsg_v >= pmos_vsg(high, corner):
        raise BiasError(f"VSG of {vsg_v} V is above the PMOS figures at {corner}")
    return brentq(lambda current: pmos_vsg(current, corner) - vsg_v, low, high)


def corner_supply(request_or_bias, corner):
    supply = request_or_bias["supply"] if isinstance(request_or_bias, dict) else {
        "vcc_v": request_or_bias.vcc_v, "vcc_min_v": request_or_bias.vcc_min_v,
        "vcc_max_v": request_or_bias.vcc_max_v}
    which = CORNERS[corner]["vcc"]
    return {"nominal": supply["vcc_v"], "low": supply["vcc_min_v"], "high": supply["vcc_max_v"]}[which]


def bleed_ohm(fingers, vcc_max_v, corner="fast_hot", node_v=DIODE_NODE_LIMIT_V - DIODE_NODE_MARGIN_V):
    """Bleed that holds the PMOS diode node at node_v with no DAC current at the highest vcc."""
    current_ua = pmos_current_ua(vcc_max_v - node_v, corner) * fingers
    return node_v / (current_ua * 1e-6)


def diode_node(stage, dac_ua, vcc_v, corner="tt"):
    """Voltage of the PMOS diode node and the current through the diode (uA), bleed included."""
    fingers = stage["pmos_diode"]["m"]
    resistance = passives.rppd_resistance(stage["bleed"]["w_um"], stage["bleed"]["l_um"],
                                          CORNERS[corner]["sheet_ohm"])

    def error(node_v):
        diode_ua = dac_ua + node_v / resistance * 1e6
        return vcc_v - pmos_vsg(diode_ua / fingers, corner) - node_v

    node_v = brentq(error, 1e-6, vcc_v)
    return node_v, dac_ua + node_v / resistance * 1e6


def dac_ua(bias, stage, code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise BiasError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
    return int(code) * bias[f"stage_{stage}"]["unit_ua"]


def reference_ma(bias, code, stage="one", corner="tt", vcc_v=None):
    """Current of the PMOS turn-around mirror into ibias1 or ibias2, in mA."""
    entry = bias[f"stage_{stage}"]
    vcc_v = corner_supply(bias, corner) if vcc_v is None else vcc_v
    _, diode_ua = diode_node(entry, dac_ua(bias, stage, code), vcc_v, corner)
    return entry["turn_around_ratio"] * diode_ua * 1e-3


def npn_mirror(reference_ma_value, beta, mirror, temperature_c=27.0):
    """Collector current of the RF device (mA) from the current into the reference node.

    The reference npn13G2 (one emitter group) is diode connected through its feed resistor, and the RF device of
    ratio times its emitters is fed from the same node through its own. The node current carries both base
    currents. The VBE difference follows exp(dV / VT) at equal beta.
    """
    if not beta > 0 or not reference_ma_value > 0:
        raise BiasError(f"beta {beta} and a reference current of {reference_ma_value} mA give no mirror")
    ratio = mirror["ratio"]
    feed, feed_ref = mirror["feed_ohm"], mirror["feed_ref_ohm"]
    emitter, emitter_ref = mirror.get("emitter_ohm", 0.0), mirror.get("emitter_ref_ohm", 0.0)
    vt = thermal_voltage(temperature_c)
    reference = reference_ma_value * 1e-3

    def collector_ref(x):
        return reference / (1 + (1 + ratio * x) / beta)

    def error(x):
        ic_ref = collector_ref(x)
        ic_rf = ratio * x * ic_ref
        drop_ref = ic_ref / beta * feed_ref + ic_ref * (1 + 1 / beta) * emitter_ref
        drop_rf = ic_rf / beta * feed + ic_rf * (1 + 1 / beta) * emitter
        return vt * math.log(x) - (drop_ref - drop_rf)

    x = brentq(error, 1e-3, 1e3)
    return ratio * x * collector_ref(x) * 1e3


def stage_current(bias, code, beta, stage="one", corner="tt", vcc_v=None, temperature_c=None, mirror=None):
    """Collector current (mA) of the stage's RF device at a DAC code.

    beta is that of the reference and the RF device at their operating point. mirror (ratio, feed_ohm,
    feed_ref_ohm, emitter_ohm, emitter_ref_ohm) defaults to the one that design_bias stored for the stage.
    """
    mirror = bias[f"stage_{stage}"]["mirror"] if mirror is None else mirror
    temperature_c = CORNERS[corner]["temperature_c"] if temperature_c is None else temperature_c
    return npn_mirror(reference_ma(bias, code, stage, corner, vcc_v), beta, mirror, temperature_c)


def typical_beta(mirror, stage_ma, table=None):
    """Beta of the Nx 1 reference at the stage's current over the mirror ratio, at tt."""
    device = hbt.Device(instances=1, nx=1)
    try:
        return hbt.operating(device, stage_ma / mirror["ratio"], "tt", table).beta
    except ValueError as error:
        raise BiasError(f"no whole-number DAC and mirror ratios reach {stage_ma} mA: {error}") from None


def nearest_code(bias, stage, target_ma, beta):
    """Code whose stage current at tt lies nearest target_ma, with that current and its error in percent."""
    results = []
    for code in range(1, CODES):
        current = stage_current(bias, code, beta, stage)
        results.append((abs(current - target_ma), code, current))
    _, code, current = min(results)
    return code, current, (current - target_ma) / target_ma * 100


def codes(bias, stage_one_ma, stage_two_ma):
    """(nf_code, gain_code, figures) for one profile.

    figures holds the stage currents that the codes give at tt (stage_one_ma, stage_two_ma) and their errors
    against the asked currents in percent (nf_error_pct, gain_error_pct). The profile table should carry the
    currents that the codes give, so that the dc bench is judged against what the DAC can set.
    """
    found = {}
    for stage, target in (("one", stage_one_ma), ("two", stage_two_ma)):
        beta = bias[f"stage_{stage}"]["beta_tt"]
        found[stage] = nearest_code(bias, stage, target, beta)
    figures = {
        "stage_one_ma": round(found["one"][1], 5),
        "stage_two_ma": round(found["two"][1], 5),
        "nf_error_pct": round(found["one"][2], 3),
        "gain_error_pct": round(found["two"][2], 3),
    }
    return found["one"][0], found["two"][0], figures


def _stage_entry(iref_ua, diode_fingers, unit_fingers, ratio, dac_max_ua, vcc_max_v, mirror, beta):
    pmos_fingers = max(1, round(dac_max_ua / PMOS_FINGER_UA))
    bleed = passives.rppd(bleed_ohm(pmos_fingers, vcc_max_v), BLEED_WIDTH_UM)
    return {
        "unit_fingers": unit_fingers,
        "unit_ua": iref_ua / diode_fingers * unit_fingers,
        "bits": [unit_fingers * 2 ** bit for bit in range(BITS)],
        "pmos_diode": {**MIRROR_PMOS, "m": pmos_fingers},
        "pmos_output": {**MIRROR_PMOS, "m": pmos_fingers * ratio},
        "turn_around_ratio": ratio,
        "bleed": bleed,
        "mirror": dict(mirror),
        "beta_tt": beta,
    }


def _score(bias, stage, targets):
    errors = [abs(nearest_code(bias, stage, target, bias[f"stage_{stage}"]["beta_tt"])[2]) for target in targets]
    return max(errors)


def _candidates(iref_ua, diode_fingers, targets, mirror, beta, vcc_max_v):
    """Stage entries for every unit and turn-around ratio that put the highest profile at code 12 to 15."""
    for unit_fingers in UNIT_FINGERS:
        for ratio in TURN_AROUND_RATIOS:
            unit_ua = iref_ua / diode_fingers * unit_fingers
            lsb_ma = unit_ua * ratio * mirror["ratio"] * 1e-3
            top = max(targets)
            # the highest profile sits at code 12 or above, so that the bleed stays a small part of every profile
            if not 12 * lsb_ma <= top <= 15 * lsb_ma:
                continue
            dac_max_ua = top / lsb_ma * unit_ua
            pmos_fingers = max(1, round(dac_max_ua / PMOS_FINGER_UA))
            if pmos_fingers * ratio > MOST_OUTPUT_FINGERS:
                continue
            entry = _stage_entry(iref_ua, diode_fingers, unit_fingers, ratio, dac_max_ua, vcc_max_v, mirror, beta)
            if entry["bleed"]["ohm"] <= MOST_BLEED_OHM:
                yield entry


def design_bias(request, stage_one_ma_by_profile, stage_two_ma_by_profile, mirror_ratio_one, mirror_ratio_two,
                feed_one=None, feed_two=None, table=None):
    """The "bias" key of sizing.json for the given stage currents of every profile (mA).

    The currents may be lists in profile order or dicts by profile name. mirror_ratio_* is the emitter ratio of
    the RF device to its reference. feed_* gives feed_ohm and feed_ref_ohm (the matched base feed) and
    emitter_ohm and emitter_ref_ohm (the DC resistance in each emitter); without it the feed is ideal.
    The NMOS diode, unit and turn-around ratios are chosen so that the nearest codes meet every profile's current
    with the least error, then with the least current on vcc.
    """
    currents = {}
    for stage, given in (("one", stage_one_ma_by_profile), ("two", stage_two_ma_by_profile)):
        values = list(given.values()) if isinstance(given, dict) else list(given)
        if not values or any(isinstance(value, bool) or not isinstance(value, (int, float))
                             or not math.isfinite(value) or value <= 0 for value in values):
            raise BiasError(f"stage {stage} currents {given!r} are not positive numbers")
        currents[stage] = values
    mirrors = {}
    for stage, ratio, feed in (("one", mirror_ratio_one, feed_one), ("two", mirror_ratio_two, feed_two)):
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise BiasError(f"mirror ratio of stage {stage} is {ratio!r}, not a whole number of emitters")
        mirror = {"ratio": ratio, "feed_ohm": 0.0, "feed_ref_ohm": 0.0, "emitter_ohm": 0.0, "emitter_ref_ohm": 0.0}
        mirror.update(feed or {})
        mirrors[stage] = mirror
    betas = {stage: typical_beta(mirrors[stage], float(np.mean(currents[stage])), table) for stage in STAGES}

    iref_ua = request.iref_ua
    supply = {"vcc_v": request.vcc_v, "vcc_min_v": request.vcc_min_v, "vcc_max_v": request.vcc_max_v,
              "vbias_v": request.vbias_v, "vbias_min_v": request.vbias_min_v, "vbias_max_v": request.vbias_max_v}
    best = None
    for diode_fingers in NMOS_DIODE_FINGERS:
        chosen = {}
        for stage in STAGES:
            ranked = []
            for entry in _candidates(iref_ua, diode_fingers, currents[stage], mirrors[stage], betas[stage],
                                     request.vcc_max_v):
                trial = {"supply": supply, f"stage_{stage}": entry}
                error = _score(trial, stage, currents[stage])
                vcc_ua = max(currents[stage]) * 1e3 / mirrors[stage]["ratio"] / entry["turn_around_ratio"]
                ranked.append((round(error, 1), vcc_ua, entry["unit_fingers"], entry))
            if not ranked:
                break
            chosen[stage] = min(ranked, key=lambda item: item[:3])
        if len(chosen) < len(STAGES):
            continue
        score = (max(chosen[stage][0] for stage in STAGES), sum(chosen[stage][1] for stage in STAGES),
                 diode_fingers)
        if best is None or score < best[0]:
            best = (score, diode_fingers, {stage: chosen[stage][3] for stage in STAGES})
    if best is None:
        raise BiasError("no whole-number DAC and mirror ratios reach the stage currents")

    _, diode_fingers, stages = best
    bias = {
        "iref_ua": iref_ua,
        "supply": supply,
        "input": {
            "pmos_diode": {**INPUT_PMOS, "m": INPUT_FINGERS},
            "pmos_copy": {**INPUT_PMOS, "m": INPUT_FINGERS},
            "nmos_diode": {**MIRROR_NMOS, "m": diode_fingers},
        },
        "unit_nmos": dict(MIRROR_NMOS),
        "switch_nmos": dict(SWITCH_NMOS),
        "cascode_nmos": dict(CASCODE_NMOS),
        "stage_one": stages["one"],
        "stage_two": stages["two"],
        "diode_node_limit_v": DIODE_NODE_LIMIT_V,
    }
    for stage in STAGES:
        entry = bias[f"stage_{stage}"]
        entry["code_zero_node_v"] = round(check_code_zero(bias, stage), 4)
        entry["law"] = law(bias, stage)
    return bias


def check_code_zero(bias, stage, limit_v=DIODE_NODE_LIMIT_V):
    """Node of the PMOS diode at fast_hot with no DAC current (code 0, or iref absent); raises unless below limit_v."""
    node_v, _ = diode_node(bias[f"stage_{stage}"], 0.0, bias["supply"]["vcc_max_v"], "fast_hot")
    if not node_v < limit_v:
        raise BiasError(f"the PMOS diode node of stage {stage} reaches {node_v:.4f} V at code 0 and fast_hot, "
                        f"not below {limit_v} V")
    return node_v


def law(bias, stage):
    """The code-to-current law at tt: reference and stage current of every code, in mA."""
    entry = bias[f"stage_{stage}"]
    return {
        "reference_ma": [round(reference_ma(bias, code, stage), 6) for code in range(CODES)],
        "stage_ma": [round(stage_current(bias, code, entry["beta_tt"], stage), 5) if code else None
                     for code in range(CODES)],
        "text": (f"I_ref = {entry['turn_around_ratio']} x (code x {entry['unit_ua']:.4g} uA + V_pd / "
                 f"{entry['bleed']['ohm']:g} ohm), I_stage = npn mirror of ratio {entry['mirror']['ratio']} "
                 f"with base currents at beta {entry['beta_tt']:.0f}"),
    }


def rail_ma(bias, stage_one_code, stage_two_code, corner="tt", vcc_v=None):
    """Current that the bias chain itself draws from vcc (the PMOS diodes and bleeds), in mA.

    The turn-around outputs feed the reference nodes and are counted there with the stages.
    """
    total = 0.0
    for stage, code in (("one", stage_one_code), ("two", stage_two_code)):
        entry = bias[f"stage_{stage}"]
        vcc = corner_supply(bias, corner) if vcc_v is None else vcc_v
        _, diode_ua = diode_node(entry, dac_ua(bias, stage, code), vcc, corner)
        total += diode_ua * 1e-3
    return total

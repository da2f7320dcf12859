"""Predicted bench figures of the lna at every corner and profile, written into build/sizing/predictions.json."""

import dataclasses
import json
import math
import pathlib
import tomllib

import numpy as np

from cestune import corners, files
from cestune.sizing import cex_bank, equations, hbt, input_stage, profiles, rail, stage_two, tank_model

CORRECTIONS = pathlib.Path(__file__).with_name("data") / "corrections.toml"
CORRECTED = ("s21_db", "nf_db", "iip3_dbm")
SIGNIFICANT_DIGITS = 6
# size_lna hands the in-memory design over under this key, and run takes it out before sizing.json is written.
BASIS = "prediction_basis"

# tank calibration, as the bench runs it
CALIBRATION_POINTS = 81
CALIBRATION_SPAN = 0.2
CODE_TOP = tank_model.CODES - 1

# band sweeps and the two-tone grid of the ip3 bench
BAND_POINTS = 21
TONE_SPACING_LIMIT_HZ = 20e6

# stability sweep
MU_SPAN_HZ = (0.1e9, 20e9)
MU_STEP_HZ = 10e6

# wideband Lg of the stability bench, in shares of the loss at the centre
LG_SERIES_SHARE = 0.1595
# each R-L section as its share and its corner over the centre
LG_SECTIONS = ((0.2605, 0.1), (0.1856, 0.3), (0.6438, 1.0), (0.6692, 3.0), (2.449, 10.0), (0.865, 30.0))
LG_SECTION_REACTANCE = 0.8708


class CorrectionsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Basis:
    """The in-memory design of a sizing run and its bias, which the predictions start from."""

    design: profiles.Design
    bias: dict


# corrections

def read_corrections(path=None):
    """The bench corrections: source, fit corner and the offset in dB of each corrected figure."""
    path = pathlib.Path(CORRECTIONS if path is None else path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CorrectionsError(f"corrections file {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CorrectionsError(f"corrections file {path} cannot be read: {error}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CorrectionsError(f"corrections file {path} is not TOML: {error}") from None

    unknown = sorted(set(document) - {"source", "fit_corner", "offset_db"})
    if unknown:
        raise CorrectionsError(f"corrections file {path} has the unknown key {unknown[0]}")
    for key in ("source", "fit_corner"):
        if not isinstance(document.get(key), str):
            raise CorrectionsError(f"corrections file {path} gives no text for {key}")
    if document["fit_corner"] not in corners.names():
        raise CorrectionsError(f"corrections file {path}: fit_corner {document['fit_corner']!r} is not one of "
                               f"{', '.join(corners.names())}")
    offsets = document.get("offset_db")
    if not isinstance(offsets, dict):
        raise CorrectionsError(f"corrections file {path} has no [offset_db] table")
    unknown = sorted(set(offsets) - set(CORRECTED))
    if unknown:
        raise CorrectionsError(f"corrections file {path} has the unknown key offset_db.{unknown[0]}")
    for key in CORRECTED:
        if key not in offsets:
            raise CorrectionsError(f"corrections file {path} has no offset_db.{key}")
        value = offsets[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CorrectionsError(f"corrections file {path}: offset_db.{key} is not a number: {value!r}")
    return {"source": document["source"], "fit_corner": document["fit_corner"],
            "offset_db": {key: float(offsets[key]) for key in CORRECTED}}


# tank calibration

def sweep_peak_hz(response_db, low_hz, high_hz, points=CALIBRATION_POINTS):
    """Frequency of the greatest point of a sweep, moved by a parabola through it and its neighbours."""
    values = np.asarray(response_db, dtype=float)
    step = (high_hz - low_hz) / (points - 1)
    best = int(np.argmax(values))
    peak = low_hz + best * step
    if 0 < best < points - 1:
        before, here, after = values[best - 1:best + 2]
        peak += step * (before - after) / (2 * (before - 2 * here + after))
    return peak


def search_code(peak_of, start, centre_hz, top=CODE_TOP):
    """The code whose peak lies nearest the centre, by the binary search of the bench's calibration.

    peak_of gives the peak frequency at a code. A higher code lowers the peak. The search keeps the two codes
    that bracket the centre and returns the nearer of them, with the peaks that it probed.
    """
    peaks = {}
    low, high, probe = 0, top, start
    while True:
        peak = peak_of(probe)
        peaks[probe] = peak
        if peak >= centre_hz:
            low = max(low, probe)
        else:
            high = min(high, probe)
        low = min(low, high)
        if high - low > 1:
            probe = (low + high) // 2
        elif low not in peaks:
            probe = low
        elif high not in peaks:
            probe = high
        else:
            break
    chosen = low
    if high > low and abs(peaks[high] - centre_hz) < abs(peaks[low] - centre_hz):
        chosen = high
    return chosen, peaks


def calibration_sweep_hz(centre_hz):
    return np.linspace(centre_hz * (1 - CALIBRATION_SPAN), centre_hz * (1 + CALIBRATION_SPAN), CALIBRATION_POINTS)


def response_peak_hz(model, setting, node, centre_hz):
    """Peak of the voltage at node over the calibration sweep, for a drive at the package."""
    frequencies = calibration_sweep_hz(centre_hz)
    model.prefetch(setting, frequencies)
    response = [20 * math.log10(abs(model.solved(setting, frequency)[1].z(node, "package")))
                for frequency in frequencies]
    return sweep_peak_hz(response, frequencies[0], frequencies[-1])


def calibrate(model, setting, centre_hz):
    """The setting with both tank codes as the bench finds them: tank one on t1, then tank two on rfout."""
    def tank_one(code):
        return response_peak_hz(model, dataclasses.replace(setting, tank1_code=code), "t1", centre_hz)

    one, _ = search_code(tank_one, setting.tank1_code, centre_hz)
    setting = dataclasses.replace(setting, tank1_code=one)

    def tank_two(code):
        return response_peak_hz(model, dataclasses.replace(setting, tank2_code=code), "rfout", centre_hz)

    two, _ = search_code(tank_two, setting.tank2_code, centre_hz)
    return dataclasses.replace(setting, tank2_code=two)


# two-port and stability

def wideband_lg_ohm(lg_h, quality, centre_hz, frequency_hz):
    """Impedance of the wideband Lg of the stability bench, whose loss rises as the square root of frequency."""
    omega = 2 * math.pi * frequency_hz
    centre = 2 * math.pi * centre_hz
    loss = centre * lg_h / quality
    impedance = 1j * omega * lg_h * (1 - LG_SECTION_REACTANCE / quality) + LG_SERIES_SHARE * loss
    for share, corner in LG_SECTIONS:
        resistance = share * loss
        reactance = 1j * omega * resistance / (corner * centre)
        impedance += resistance * reactance / (resistance + reactance)
    return impedance


class WidebandModel(profiles.Model):
    """The model with the wideband Lg of the stability bench in place of the Lg with its loss at the centre."""

    def lg_impedance(self, values, omega):
        return wideband_lg_ohm(values["lg"], input_stage.LG_Q, self.band.centre_ghz * 1e9, omega / (2 * math.pi))


def s_parameters(terminated, resistances):
    """S-parameters from the impedance matrix of a two-port with its ports terminated in their own resistances.

    With the terminations in place, S = 2 G^1/2 Z G^1/2 - 1, where G holds the ports' conductances.
    """
    root = np.diag(1 / np.sqrt(np.asarray(resistances, dtype=float)))
    return 2 * root @ np.asarray(terminated, dtype=complex) @ root - np.eye(len(resistances))


def mu(s):
    """Edwards-Sinsky mu of the two-port s; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    determinant = s11 * s22 - s12 * s21
    return float((1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * determinant) + abs(s12 * s21)))


def two_port_mu(model, setting, frequency_hz):
    """mu between the package port, on the source side of Lg, and rfout, with the request's port resistances."""
    solution = model.solved(setting, frequency_hz)[1]
    ports = ("package", "rfout")
    terminated = [[solution.z(observed, injected) for injected in ports] for observed in ports]
    request = model.design.request
    return mu(s_parameters(terminated, (request.source_ohm, request.load_ohm)))


def least_mu(model, setting, span_hz=MU_SPAN_HZ, step_hz=MU_STEP_HZ):
    """The least mu over the stability bench's sweep and its frequency in GHz."""
    count = int(round((span_hz[1] - span_hz[0]) / step_hz))
    frequencies = [span_hz[0] + k * step_hz for k in range(count + 1)]
    model.prefetch(setting, frequencies)
    value, frequency = min((two_port_mu(model, setting, frequency), frequency) for frequency in frequencies)
    return value, frequency / 1e9


# intercept

def tone_spacing_hz(centre_hz, limit_hz=TONE_SPACING_LIMIT_HZ):
    """Spacing of the ip3 bench's tones, which lie on a grid about the centre."""
    index = math.ceil(centre_hz / limit_hz - 0.5)
    return centre_hz / (index + 0.5)


def worse_intercept(lower_dbm, upper_dbm):
    """The lower of the intercepts beside the two tones, as the ip3 bench reports it."""
    return min(lower_dbm, upper_dbm)


def bench_iip3_dbm(model, setting, centre_hz):
    spacing = tone_spacing_hz(centre_hz)
    junctions = model.nonlinear_devices(setting)
    found = {}
    for product in ("lower", "upper"):
        frequencies = model.tone_frequencies(centre_hz, spacing, product).values()
        model.prefetch(setting, list(frequencies))
        found[product] = model.iip3_dbm(setting, centre_hz, spacing, nonlinear=junctions, product=product)
    return worse_intercept(found["lower"], found["upper"])


# DC figures

def vce_v(basis, corner, stage_one_ma, stage_two_ma):
    """VCE of every npn13G2 group at the corner: the cascodes Q1 to Q4 and the references Qref and Qref2."""
    design = basis.design
    demand, first, stage, table = design.request, design.first, design.stage, design.table
    spiral = cex_bank.match_of(first, first["cex"]["c_pf"], first["lg_nh"]).spiral
    one = input_stage.cascode_vce(dataclasses.replace(demand, stage_current_ma=stage_one_ma),
                                  first["divider_top"]["ohm"], first["divider_bottom"]["ohm"], spiral,
                                  first["ls"]["d_um"], table)[corner]
    two = stage_two.cascode_vce(demand, stage, stage_two_ma, table)[corner]
    scale = rail.resistance_scale(corner)

    # each reference is a diode through its base resistor
    def reference(device, current_ma, ratio, base_ohm):
        operating = hbt.operating(device, current_ma / ratio, corner, table)
        return operating.vbe_v + operating.ib_ua * 1e-6 * base_ohm * scale

    return {"q1": one["vce_q1_v"], "q2": one["vce_q2_v"], "q3": two["vce_q3_v"], "q4": two["vce_q4_v"],
            "qref": reference(input_stage.QREF, stage_one_ma, first["mirror_ratio"], first["rb_ref"]["ohm"]),
            "qref2": reference(stage_two.QREF2, stage_two_ma, stage.ratio, stage.rb_ref["ohm"])}


# one point

def band_figures(model, setting, profile):
    """Least S21, worst NF and worst S11 over the band, and S11 at both edges."""
    frequencies = np.linspace(profile.low_ghz, profile.high_ghz, BAND_POINTS) * 1e9
    model.prefetch(setting, frequencies)
    source = model.design.request.source_ohm
    results = [model.figures(setting, frequency) for frequency in frequencies]
    reflections = [float(equations.reflection_db(model.input_impedance(setting, frequency), source))
                   for frequency in frequencies]
    return {"s21_db": min(result["s21_db"] for result in results),
            "nf_db": max(result["nf_db"] for result in results),
            "s11_db": max(reflections), "s11_low_edge_db": reflections[0], "s11_high_edge_db": reflections[-1]}


def model_figures(basis, profile, corner, setting, impedances):
    """Calibrated codes and the small-signal figures of one profile at one corner."""
    model = profiles.Model(basis.design, profile, corner)
    model.impedances = impedances
    centre = model.band.centre_ghz * 1e9
    setting = calibrate(model, setting, centre)
    tuning = tank_model.tuning_range(basis.design.request)
    figures = {"tank1_code": setting.tank1_code, "tank2_code": setting.tank2_code,
               "peak_ghz": model.peak_ghz(setting, span=profiles.sweep_span_ghz(*tuning))}
    figures.update(band_figures(model, setting, profile))
    figures["iip3_dbm"] = bench_iip3_dbm(model, setting, centre)

    wideband = WidebandModel(basis.design, profile, corner)
    wideband.impedances = impedances
    figures["mu_min"], figures["mu_min_ghz"] = least_mu(wideband, setting)
    return figures


def point(basis, index, entry, corner, corrections, cache, impedances):
    design = basis.design
    profile = design.request.profiles[index]
    parts = rail.rail_ma(design.request, design.first, design.stage, basis.bias, design, entry["nf_code"],
                         entry["gain_code"], design.table, corner)
    setting = profiles.Setting(parts["stage_one_ma"], parts["stage_two_ma"], entry["cex_code"], entry["tank1_code"],
                               entry["tank2_code"])
    key = (corner, profile.low_ghz, profile.high_ghz, setting)
    if key not in cache:
        cache[key] = model_figures(basis, profile, corner, setting, impedances.setdefault(corner, {}))
    figures = cache[key]
    offsets = corrections["offset_db"]
    voltages = vce_v(basis, corner, parts["stage_one_ma"], parts["stage_two_ma"])
    return {
        "corner": corner, "profile": index, "name": profile.name,
        "tank1_code": figures["tank1_code"], "tank2_code": figures["tank2_code"],
        "tank1_codes_below": figures["tank1_code"], "tank1_codes_above": CODE_TOP - figures["tank1_code"],
        "tank2_codes_below": figures["tank2_code"], "tank2_codes_above": CODE_TOP - figures["tank2_code"],
        "peak_ghz": figures["peak_ghz"],
        **{key: figures[key] + offsets[key] for key in CORRECTED},
        "model": {key: figures[key] for key in CORRECTED},
        "s11_db": figures["s11_db"], "s11_low_edge_db": figures["s11_low_edge_db"],
        "s11_high_edge_db": figures["s11_high_edge_db"],
        "rf_current_ma": parts["total_ma"],
        "vce_v": voltages, "vce_min_v": min(voltages.values()), "vce_max_v": max(voltages.values()),
        "mu_min": figures["mu_min"], "mu_min_ghz": figures["mu_min_ghz"],
    }


def rounded(value, digits=SIGNIFICANT_DIGITS):
    if isinstance(value, float):
        return float(f"{value:.{digits}g}") if math.isfinite(value) else value
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item, digits) for item in value]
    return value


def document(basis, entries, corrections, source):
    """The predictions of every corner and profile, corner by corner in the table's order, then by profile."""
    cache, impedances = {}, {}
    points = [point(basis, index, entry, corner, corrections, cache, impedances)
              for corner in corners.names() for index, entry in enumerate(entries)]
    currents = {(entry["corner"], entry["name"]): entry["rf_current_ma"] for entry in points}
    ratios = {entry["name"]: currents["fast_hot", entry["name"]] / currents["slow_hot", entry["name"]]
              for entry in entries}
    return rounded({
        "generator": f"cestune size (cestune/sizing/predictions.py) from {source}",
        "corrections": corrections,
        "points": points,
        "current_ratio_fast_over_slow_hot": ratios,
    })


def write(folder, forecast):
    files.write_text(pathlib.Path(folder) / "predictions.json", json.dumps(forecast, indent=2) + "\n")

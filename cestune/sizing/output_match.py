"""The output match of tank two: a capacitive tap from t2 and a series cap_cmim from the tap into rfout.

The tap node has no DC path through the three capacitors, so a large rppd bleeds it to gnd.
"""

import math

import numpy as np
from scipy.optimize import minimize

from cestune.sizing import passives, tank_model, tanks

BLEED_OHM = 20e3
BLEED_WIDTH_UM = 0.5
SMALLEST_PF = 0.05
LARGEST_PF = 7.5
# the series cap starts as a near short; the optimiser may make it smaller
SERIES_START_PF = 4.0
BOTTOM_START_PF = 0.3
# each pass designs tank two with the last match in place and the match again for it
PASSES = 8
CONVERGED = 0.02
CODE_WINDOW = 3
REFLECTION_FLOOR = 1e-6
# the loaded admittance is taken as the tank's own plus the tap's where that cannot change the code; the two
# differ by about 2e-14 of their size
TIE_GUARD = 1e-9


class MatchError(ValueError):
    pass


def _check(values):
    for name in ("c_top_pf", "c_bottom_pf", "c_series_pf", "bleed_ohm", "load_ohm"):
        value = values.get(name) if isinstance(values, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MatchError(f"output match {name} = {value!r} is not a positive number")


def _loaded_tap(values, frequency_hz, cap_scale):
    """Admittances of the series branch with its load, of the whole tap node, and a capacitor function."""
    _check(values)
    omega = 2 * math.pi * frequency_hz

    def capacitor(c_pf):
        return 1j * omega * c_pf * 1e-12 * cap_scale

    series = 1 / (values["load_ohm"] + 1 / capacitor(values["c_series_pf"]))
    tap = series + capacitor(values["c_bottom_pf"]) + 1 / values["bleed_ohm"]
    return series, tap, capacitor


def tap_admittance(values, frequency_hz, cap_scale=1.0):
    """Admittance into t2 of the tap with the load on rfout."""
    _, tap, capacitor = _loaded_tap(values, frequency_hz, cap_scale)
    return 1 / (1 / tap + 1 / capacitor(values["c_top_pf"]))


def tap_pairs(values, frequencies_hz, cap_scales=1.0):
    """tap_admittance at many frequencies (and MIM scales), as (real, imaginary) arrays with the same bits."""
    _check(values)
    omega = 2 * math.pi * np.asarray(frequencies_hz, dtype=float)

    def susceptance(c_pf):
        return omega * c_pf * 1e-12 * cap_scales

    # a capacitor is (0.0, b) and its impedance (0.0, -1.0 / b) in CPython's complex arithmetic
    one = tank_model.real(1.0)
    series = tank_model.over(one, (values["load_ohm"], -1.0 / susceptance(values["c_series_pf"])))
    tap = tank_model.plus(tank_model.plus(series, (0.0, susceptance(values["c_bottom_pf"]))),
                          tank_model.real(1 / values["bleed_ohm"]))
    return tank_model.over(one, tank_model.plus(tank_model.over(one, tap),
                                                (0.0, -1.0 / susceptance(values["c_top_pf"]))))


def transfer(values, frequency_hz, cap_scale=1.0):
    """Voltage at rfout over the voltage at t2."""
    series, tap, capacitor = _loaded_tap(values, frequency_hz, cap_scale)
    top = capacitor(values["c_top_pf"])
    tap_over_t2 = top / (top + tap)
    return tap_over_t2 * values["load_ohm"] * series


def output_impedance(tank, values, code, frequency_hz, corner="tt"):
    """Impedance into rfout, with tank two at the code and the load taken away."""
    _check(values)
    cap_scale = passives.at_corner(corner).cap_scale
    omega = 2 * math.pi * frequency_hz
    own = dict(tank, output_match=None)
    tank_admittance = tank_model.network_admittance(own, tank_model.supply_of(tank), code, frequency_hz, corner)

    def capacitor(c_pf):
        return 1j * omega * c_pf * 1e-12 * cap_scale

    behind_top = 1 / (1 / tank_admittance + 1 / capacitor(values["c_top_pf"]))
    tap = behind_top + capacitor(values["c_bottom_pf"]) + 1 / values["bleed_ohm"]
    return 1 / tap + 1 / capacitor(values["c_series_pf"])


def reflection_db(impedance, load_ohm):
    magnitude = abs((impedance - load_ohm) / (impedance + load_ohm))
    return 20 * math.log10(max(magnitude, REFLECTION_FLOOR))


def best_code(tank, values, frequency_hz, corner="tt"):
    """The code that tunes the loaded tank nearest the frequency, and the reflection at rfout there.

    The code is the one with the least susceptance at t2 with the match in place, searched a few codes
    either side of the tank's own code for the frequency, as the calibration's S21 peak would pick it.
    """
    start = tanks.tank_code(tank, frequency_hz / 1e9)
    codes = range(max(0, start - CODE_WINDOW), min(tank_model.CODES, start + CODE_WINDOW + 1))
    loaded = dict(tank, output_match=values)
    supply = tank_model.supply_of(tank)
    code = min(codes, key=lambda k: abs(tank_model.network_admittance(loaded, supply, k, frequency_hz, corner).imag))
    impedance = output_impedance(tank, values, code, frequency_hz, corner)
    return code, reflection_db(impedance, values["load_ohm"])


def worst_reflection_db(tank, values, bands):
    """Worst reflection over the centre and both edges of every band, with the code tuned to its centre."""
    worst = -math.inf
    for low, centre, high in bands:
        code, reflection = best_code(tank, values, centre * 1e9)
        worst = max(worst, reflection)
        for edge in (low, high):
            impedance = output_impedance(tank, values, code, edge * 1e9)
            worst = max(worst, reflection_db(impedance, values["load_ohm"]))
    return worst


class WorstReflection:
    """worst_reflection_db of one tank over the bands, for any caps, from admittances worked out once.

    The tank's own admittance does not depend on the caps, so it is solved once at every code of each
    band's window, at the centre and both edges. The code of a band is the least susceptance of the tank
    with the tap, as best_code takes it; the tap's admittance is added to the tank's own, and only when two
    codes come within the guard of each other is the loaded tank solved again.
    """

    def __init__(self, tank, bands):
        self.tank = tank
        self.supply = tank_model.supply_of(tank)
        bands = list(dict.fromkeys(bands))
        windows = []
        for _, centre, _ in bands:
            start = tanks.tank_code(tank, centre * 1e9 / 1e9)
            windows.append(list(range(max(0, start - CODE_WINDOW), min(tank_model.CODES, start + CODE_WINDOW + 1))))
        self.windows = windows
        self.frequencies = np.array([[centre * 1e9, low * 1e9, high * 1e9] for low, centre, high in bands])
        width = 2 * CODE_WINDOW + 1
        points = [frequency for window, row in zip(windows, self.frequencies) for frequency in row
                  for _ in window]
        admittances = tank_model.network_admittances(dict(tank, output_match=None), self.supply,
                                                     [code for window in windows for _ in range(3) for code in window],
                                                     points)

        # own[band, point, code]; a window cut short by the end of the bank is padded with codes that never win
        self.own = np.ones((len(bands), 3, width), dtype=complex)
        self.padding = np.ones((len(bands), width), dtype=bool)
        offset = 0
        for band, window in enumerate(windows):
            self.padding[band, :len(window)] = False
            for point in range(3):
                self.own[band, point, :len(window)] = admittances[offset:offset + len(window)]
                offset += len(window)

    def codes(self, values):
        """Index into each band's window of the least loaded susceptance at the centre."""
        tap = tank_model.packed(tap_pairs(values, self.frequencies[:, 0]))[:, None]
        own = self.own[:, 0, :]
        approximate = np.abs((own + tap).imag)
        approximate[self.padding] = np.inf
        guard = TIE_GUARD * (np.abs(own) + np.abs(tap))
        best = np.argmin(approximate, axis=1)
        rows = np.arange(len(best))
        ceiling = approximate[rows, best] + guard[rows, best]
        floor = approximate - guard
        floor[rows, best] = np.inf
        settled = np.all(ceiling[:, None] < floor, axis=1)
        for band in np.flatnonzero(~settled):
            window = self.windows[band]
            loaded = dict(self.tank, output_match=values)
            exact = tank_model.network_admittances(loaded, self.supply, window,
                                                   [self.frequencies[band, 0]] * len(window))
            best[band] = min(range(len(window)), key=lambda index: abs(exact[index].imag))
        return best

    def __call__(self, values):
        _check(values)
        best = self.codes(values)
        chosen = self.own[np.arange(len(best)), :, best]
        impedances = impedance_from(chosen.reshape(-1), values, self.frequencies.reshape(-1))
        load = values["load_ohm"]
        gamma = (impedances - load) / (impedances + load)
        magnitudes = np.hypot(gamma.real, gamma.imag).tolist()
        return max(20 * math.log10(max(magnitude, REFLECTION_FLOOR)) for magnitude in magnitudes)


def impedance_from(admittances, values, frequencies_hz):
    """output_impedance at tt from the tank's own admittances, at many frequencies, with the same bits."""
    omega = 2 * math.pi * np.asarray(frequencies_hz, dtype=float)

    def reactance(c_pf):
        return tank_model.packed((0.0, -1.0 / (omega * c_pf * 1e-12 * 1.0)))

    behind_top = 1 / (1 / admittances + reactance(values["c_top_pf"]))
    tap = behind_top + tank_model.packed((0.0, omega * values["c_bottom_pf"] * 1e-12 * 1.0)) + 1 / values["bleed_ohm"]
    return 1 / tap + reactance(values["c_series_pf"])


def profile_bands(request):
    """Low edge, centre and high edge of every profile (the centre alone for a request without profiles)."""
    if request.profiles:
        return [(profile.low_ghz, profile.centre_ghz, profile.high_ghz) for profile in request.profiles]
    return [(request.centre_ghz, request.centre_ghz, request.centre_ghz)]


def starting_values(tank, request, centre_ghz):
    """A series C1 alone that lifts the load to the tank's own resistance at the centre."""
    own = dict(tank, output_match=None)
    code = tanks.nearest_code(own, tank_model.supply_of(tank), centre_ghz)
    resistance = 1 / tank_model.network_admittance(own, tank_model.supply_of(tank), code, centre_ghz * 1e9).real
    quality = math.sqrt(max(resistance / request.load_ohm - 1, 0.25))
    c_top = 1 / (2 * math.pi * centre_ghz * 1e9 * request.load_ohm * quality) * 1e12
    return {"c_top_pf": c_top, "c_bottom_pf": BOTTOM_START_PF, "c_series_pf": SERIES_START_PF,
            "bleed_ohm": BLEED_OHM, "load_ohm": request.load_ohm}


def _bounded(vector, request):
    c_top, c_bottom, c_series = np.clip(np.exp(np.clip(vector, -10, 10)), SMALLEST_PF, LARGEST_PF)
    return {"c_top_pf": float(c_top), "c_bottom_pf": float(c_bottom), "c_series_pf": float(c_series),
            "bleed_ohm": BLEED_OHM, "load_ohm": request.load_ohm}


def as_drawn(values):
    """The three caps and the bleed as drawn, with the values that the drawn sizes give."""
    devices = {name: passives.cmim(values[f"{name}_pf"]) for name in ("c_top", "c_bottom", "c_series")}
    bleed = passives.rppd(values["bleed_ohm"], BLEED_WIDTH_UM)
    drawn = {f"{name}_pf": device["c_pf"] for name, device in devices.items()}
    drawn.update(bleed_ohm=bleed["ohm"], load_ohm=values["load_ohm"])
    return devices, bleed, drawn


def evaluate(tank_two, values, request):
    """The match entry of drawn caps near the given values, with its figures at every profile centre."""
    devices, bleed, drawn = as_drawn(values)
    profiles = []
    edges = {profile.name: (profile.low_ghz, profile.high_ghz) for profile in request.profiles}
    for name, centre in tanks.profile_centres(request):
        code, s22 = best_code(tank_two, drawn, centre * 1e9)
        admittance = tap_admittance(drawn, centre * 1e9)
        band = [reflection_db(output_impedance(tank_two, drawn, code, edge * 1e9), drawn["load_ohm"])
                for edge in edges.get(name, ())]
        profiles.append({
            "name": name, "centre_ghz": centre, "tank_code": code, "s22_db": round(s22, 3),
            "s22_db_edges": [round(value, 3) for value in band],
            "r_t2_ohm": round(1 / admittance.real, 2),
            "c_t2_pf": round(admittance.imag / (2 * math.pi * centre * 1e9) * 1e12, 4),
            "gain_t2_to_rfout_db": round(20 * math.log10(abs(transfer(drawn, centre * 1e9))), 3),
        })
    return {
        "c_top": devices["c_top"], "c_bottom": devices["c_bottom"], "c_series": devices["c_series"],
        "bleed": bleed, "values": drawn, "profiles": profiles,
        "s22_worst_db": round(max(entry["s22_db"] for entry in profiles), 3),
    }


def design_output_match(tank_two, request, start=None):
    """One set of caps that matches the load over every profile band as well as it can, for this tank.

    The worst reflection over the centres and edges of the profile bands is minimised from the series-cap
    estimate and, when given, from start as well, and the better of the two is kept.
    """
    worst = WorstReflection(tank_two, profile_bands(request))
    middle = tanks.middle_centre_ghz(request)
    starts = [starting_values(tank_two, request, middle)] + ([start] if start else [])
    best = None
    for values in starts:
        vector = np.log([values["c_top_pf"], values["c_bottom_pf"], values["c_series_pf"]])
        result = minimize(lambda x: worst(_bounded(x, request)), vector,
                          method="Nelder-Mead", options={"maxfev": 400, "xatol": 1e-3, "fatol": 1e-3})
        if best is None or result.fun < best.fun:
            best = result
    return evaluate(tank_two, _bounded(best.x, request), request)


def unit_key(tank):
    unit = tank["unit"]
    return unit["l_um"], unit["finger_um"], unit["ng"], unit["lsb_devices"]


def design_tank_two(fixed_pf, load_ohm, request, report=None):
    """Tank two and its output match together.

    Each pass designs the tank with the match in place and then the match for that tank. The match moves
    half way (in log scale) each pass, because the tank's resistance falls as the match adds capacitance,
    and a full step overshoots. From the third pass the varactor unit is kept. report, when given, is
    called with a line at the start of each pass.
    """
    tank = tanks.design_tank("tank_two", fixed_pf, load_ohm, request)
    values = starting_values(tank, request, tanks.middle_centre_ghz(request))
    unit = None
    for number in range(PASSES):
        if report:
            report(f"output match, pass {number + 1} of {PASSES}")
        try:
            tank = tanks.design_tank("tank_two", fixed_pf, load_ohm, request, output_match=values, unit=unit)
        except tank_model.TankError:
            tank = tanks.design_tank("tank_two", fixed_pf, load_ohm, request, output_match=values)
        if number >= 1:
            unit = unit_key(tank)
        found = design_output_match(tank, request, start=values)["values"]
        change = max(abs(math.log(found[key] / values[key])) for key in ("c_top_pf", "c_bottom_pf", "c_series_pf"))
        values = dict(values, **{key: math.sqrt(values[key] * found[key])
                                 for key in ("c_top_pf", "c_bottom_pf", "c_series_pf")})
        if change < CONVERGED:
            break
    values = as_drawn(values)[2]
    try:
        tank = tanks.design_tank("tank_two", fixed_pf, load_ohm, request, output_match=values, unit=unit)
    except tank_model.TankError:
        tank = tanks.design_tank("tank_two", fixed_pf, load_ohm, request, output_match=values)
    return tank, evaluate(tank, values, request)

"""Sizing of stage one: the degenerated cascode, its input match, base feed and cascode divider."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, fsolve

from cestune import corners
from cestune import spiral as spiral_model
from cestune.layout import spiral as spiral_layout
from cestune.sizing import equations, hbt, passives

Q1 = hbt.Device(instances=4, nx=4)
Q2 = hbt.Device(instances=3, nx=10)
QREF = hbt.Device(instances=1, nx=1)

PAD_FF = 80.0
LG_Q = 40.0
CEX_RANGE_PF = (0.5, 0.9)
LS_RANGE_NH = (0.3, 0.8)
SPIRAL_SPACE_UM = 2.1
SPIRAL_TURNS = 2
SPIRAL_WIDTHS_UM = (8.0, 6.0, 5.0, 4.0, 3.0)
SPIRAL_GRID_UM = 0.01

# feed resistor of Q1; a hand estimate puts its noise at about 0.3 dB of NF behind the input match
RB_OHM = 3000.0
RPPD_FEED_WIDTH_UM = 0.5
RPPD_DIVIDER_WIDTH_UM = 1.0

# reactance of the DC block and the cascode decoupling at the low band edge
BYPASS_OHM = 20.0

VCE_MIN_V = 0.4
VCE_MAX_V = 1.6
VCE_MARGIN_V = 0.03
DIVIDER_CURRENT_MA = 0.1

# wiring capacitance to the substrate of the base and the emitter of Q1; cestune extract of lna_input drawn
# from this sizing found 68.4 fF on b1 and 46.3 fF on e1
WIRING_BASE_FF = 68.0
WIRING_EMITTER_FF = 47.0

# tank one is not sized yet; the bench loads Q2 with this resistance in its place
TANK_STAND_IN_OHM = 300.0

# Re(Zin) at tt may be set above the source, so that the hot corners, where gm falls, still match
RESISTANCE_TARGETS = np.array([1.0, 1.05, 1.1, 1.15, 1.2])
BAND_POINTS = 64


class SizingError(ValueError):
    pass


@dataclass
class Spiral:
    w_um: float
    s_um: float
    turns: int

    def minimum_d_um(self):
        """Smallest inner diameter that both the project's generator and the kit's inductor2 PCell accept.

        The kit's bound is known for two turns only, and it is kept so that the spiral stays within the
        sizes that the kit's own inductor2 can take.
        """
        if self.turns != 2:
            raise SizingError("the spiral's lower bound on d is known for two turns only")
        root = math.sqrt(2)
        first = _grid(self.w_um / root + self.s_um / 2)
        crossing = _grid(self.s_um * 0.4143)
        kit = _grid((first + crossing + 0.02 + self.w_um) * 2 * (1 + root) + 0.01)
        return max(kit, spiral_layout.minimum_diameter(self.w_um, self.s_um, self.turns))

    def geometry(self, d_um):
        return spiral_model.from_micrometres(self.w_um, self.s_um, d_um, self.turns)

    def inductance_nh(self, d_um):
        return spiral_model.inductance(self.geometry(d_um)) * 1e9

    def resistance_ohm(self, d_um, frequency_hz=0.0, metal="typical", temperature_c=27.0):
        return spiral_model.resistance(self.geometry(d_um), frequency_hz, metal, temperature_c)

    def end_capacitance_f(self, d_um):
        return spiral_model.oxide_capacitance(self.geometry(d_um)) / 2

    def diameter_for(self, inductance_nh):
        return brentq(lambda d: self.inductance_nh(d) - inductance_nh, 1.0, 2000.0)


def _grid(value, grid=0.005):
    return math.floor(value / grid + 0.5) * grid


@dataclass(frozen=True)
class Match:
    spiral: Spiral
    d_um: float
    cex_pf: float
    cin_pf: float
    lg_nh: float


def parameters(device, match, frequency_hz, request, corner="tt", extra_ff=(0.0, 0.0)):
    """SI values for the impedance equations; Lg keeps the loss of its Q at the band centre, as in the bench.

    extra_ff adds capacitance from the base and from the emitter of Q1 to ground (the Cex bank's switches).
    """
    lg_h = match.lg_nh * 1e-9
    passive = passives.at_corner(corner)
    extra_base, extra_emitter = extra_ff
    return {
        "gm": device.gm_s,
        "gpi": device.gpi_s,
        "cpi": device.cpi_f,
        "cmu": device.cmu_f,
        "rb": device.rb_ohm,
        "re": device.re_ohm,
        "cex": match.cex_pf * 1e-12 * passive.cap_scale,
        "ls": match.spiral.inductance_nh(match.d_um) * 1e-9,
        "rls": match.spiral.resistance_ohm(match.d_um, frequency_hz, passive.metal, passive.temperature_c),
        "cls": match.spiral.end_capacitance_f(match.d_um) + (WIRING_EMITTER_FF + extra_emitter) * 1e-15,
        "rfeed": RB_OHM,
        "cbase": (WIRING_BASE_FF + extra_base) * 1e-15,
        "cin": match.cin_pf * 1e-12 * passive.cap_scale,
        "cpad": PAD_FF * 1e-15,
        "lg": lg_h,
        "rlg": 2 * math.pi * request.centre_ghz * 1e9 * lg_h / LG_Q,
    }


def package_impedance(device, match, frequency_hz, request, corner="tt", extra_ff=(0.0, 0.0)):
    values = parameters(device, match, frequency_hz, request, corner, extra_ff)
    return complex(equations.evaluate("package", frequency_hz, values))


def solve_match(device, spiral, cex_pf, cin_pf, request, resistance_ohm):
    """d and Lg that give resistance_ohm and no reactance at the band centre, at the package side of Lg."""
    centre = request.centre_ghz * 1e9

    def error(unknowns):
        d_um, lg_nh = unknowns
        impedance = package_impedance(device, Match(spiral, d_um, cex_pf, cin_pf, lg_nh), centre, request)
        return [impedance.real - resistance_ohm, impedance.imag]

    solution, _, status, message = fsolve(error, [spiral.diameter_for(0.5), 7.0], full_output=True)
    if status != 1 or min(solution) <= 0:
        raise SizingError(f"no input match with Cex {cex_pf} pF and w {spiral.w_um} um: {message}")
    return Match(spiral, float(solution[0]), cex_pf, cin_pf, float(solution[1]))


def resonate(device, match, request):
    """The same match with Lg tuned again so that the reactance at the band centre is zero."""
    centre = request.centre_ghz * 1e9

    def reactance(lg_nh):
        trial = Match(match.spiral, match.d_um, match.cex_pf, match.cin_pf, lg_nh)
        return package_impedance(device, trial, centre, request).imag

    return Match(match.spiral, match.d_um, match.cex_pf, match.cin_pf, brentq(reactance, 0.01, 100.0))


def band_reflection(device, match, request, corner="tt", points=BAND_POINTS, extra_ff=(0.0, 0.0)):
    frequencies = np.linspace(request.low_ghz, request.high_ghz, points) * 1e9
    values = [equations.reflection_db(package_impedance(device, match, f, request, corner, extra_ff),
                                      request.source_ohm)
              for f in frequencies]
    return frequencies, np.array(values)


def resonance_ghz(device, match, request, corner="tt", extra_ff=(0.0, 0.0)):
    """Series resonance at the package side of Lg: the zero of the reactance within 20 percent of the band."""
    def reactance(frequency_hz):
        return package_impedance(device, match, frequency_hz, request, corner, extra_ff).imag

    low, high = 0.8 * request.low_ghz * 1e9, 1.2 * request.high_ghz * 1e9
    if reactance(low) * reactance(high) > 0:
        raise SizingError(f"no input resonance between {low / 1e9:.3f} and {high / 1e9:.3f} GHz at {corner}")
    return brentq(reactance, low, high) / 1e9


def worst_over_corners(devices, match, request, points=BAND_POINTS):
    """Worst reflection over the band and the corners, with the corner and frequency where it occurs."""
    results = []
    for corner, device in devices.items():
        worst, frequency = equations.worst_of_band(*band_reflection(device, match, request, corner,
                                                                    points))
        results.append((worst, corner, frequency))
    return max(results)


def choose_match(devices, cin_pf, request):
    """Widest spiral, then the Cex and the Re(Zin) target at tt with the best reflection over the corners."""
    for width in SPIRAL_WIDTHS_UM:
        spiral = Spiral(width, SPIRAL_SPACE_UM, SPIRAL_TURNS)
        best = None
        for cex_pf in np.round(np.arange(CEX_RANGE_PF[0], CEX_RANGE_PF[1] + 1e-9, 0.05), 3):
            for target in RESISTANCE_TARGETS * request.source_ohm:
                try:
                    match = solve_match(devices["tt"], spiral, float(cex_pf), cin_pf, request, float(target))
                except SizingError:
                    continue
                ls_nh = spiral.inductance_nh(match.d_um)
                if match.d_um < spiral.minimum_d_um() or not LS_RANGE_NH[0] <= ls_nh <= LS_RANGE_NH[1]:
                    continue
                worst = worst_over_corners(devices, match, request, points=16)[0]
                if best is None or worst < best[0]:
                    best = (worst, match, float(target))
        if best is not None:
            return best[1], best[2]
    raise SizingError("no spiral width and Cex in range give the input match")


def reference_current(operating_q1, request, spiral, d_um, table):
    """Reference current into ibias so that Q1 carries the stage current at tt.

    The matched feed makes both base-current drops equal, so only the DC resistance of Ls separates the two
    VBEs. The reference current includes its own base current and that of Q1.
    """
    ratio = Q1.emitters / QREF.emitters
    stage = request.stage_current_ma
    emitter_drop = stage * (1 + 1 / operating_q1.beta) * 1e-3 * spiral.resistance_ohm(d_um)
    collector = hbt.current_for_vbe(QREF, operating_q1.vbe_v + emitter_drop, "tt", table)
    reference = hbt.operating(QREF, collector, "tt", table)
    base_currents = reference.ib_ua * 1e-3 + operating_q1.ib_ua * 1e-3
    return collector + base_currents, ratio


def divider(request, spiral, d_um, table):
    """Divider ratio that keeps VCE of Q1 at 0.4 V plus a margin at the low supply and -40 C.

    Returns the two resistances, with the base current of Q2 loading the divider.
    """
    stage = request.stage_current_ma
    cold_q2 = hbt.operating(Q2, stage, "slow_cold", table)
    emitter = stage * 1e-3 * spiral.resistance_ohm(d_um)
    total = request.vcc_v / (DIVIDER_CURRENT_MA * 1e-3)
    needed = VCE_MIN_V + VCE_MARGIN_V + cold_q2.vbe_v + emitter

    def base_voltage(top):
        bottom = total - top
        thevenin = top * bottom / total
        return request.vcc_min_v * bottom / total - cold_q2.ib_ua * 1e-6 * thevenin - needed

    if base_voltage(1.0) < 0:
        raise SizingError(f"the cascode cannot keep VCE of Q1 at {VCE_MIN_V} V at vcc {request.vcc_min_v:.3f} V")
    top = brentq(base_voltage, 1.0, total)
    return top, total - top


def cascode_vce(request, top_ohm, bottom_ohm, spiral, d_um, table):
    """VCE of Q1 and Q2 from the divider at the four corners, with the collector of Q2 at vcc."""
    result = {}
    for corner in corners.names():
        vcc = corners.by_supply_step(corner, request.vcc_min_v, request.vcc_v, request.vcc_max_v)
        q2 = hbt.operating(Q2, request.stage_current_ma, corner, table)
        thevenin = top_ohm * bottom_ohm / (top_ohm + bottom_ohm)
        base = vcc * bottom_ohm / (top_ohm + bottom_ohm) - q2.ib_ua * 1e-6 * thevenin
        emitter = request.stage_current_ma * 1e-3 * spiral.resistance_ohm(d_um)
        collector_q1 = base - q2.vbe_v
        result[corner] = {"vcc_v": round(vcc, 4), "vce_q1_v": round(collector_q1 - emitter, 4),
                          "vce_q2_v": round(vcc - collector_q1, 4)}
    return result


def check_vce(values, low=VCE_MIN_V, high=VCE_MAX_V):
    """Raise if any VCE lies outside low to high; returns the least and the greatest."""
    flat = []
    for corner, figures in values.items():
        for name, value in figures.items():
            if name.startswith("vce_"):
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"{corner} {name} is not a number: {value!r}")
                flat.append((value, corner, name))
    if not flat:
        raise SizingError("no VCE to check")
    least = min(flat)
    greatest = max(flat)
    if least[0] < low:
        raise SizingError(f"{least[2]} at {least[1]} is {least[0]:.3f} V, below {low} V")
    if greatest[0] > high:
        raise SizingError(f"{greatest[2]} at {greatest[1]} is {greatest[0]:.3f} V, above {high} V")
    return least[0], greatest[0]


def bypass_pf(request):
    return 1 / (2 * math.pi * request.low_ghz * 1e9 * BYPASS_OHM) * 1e12


def size(request, table=None):
    table = hbt.read_table() if table is None else table
    stage = request.stage_current_ma
    centre = request.centre_ghz * 1e9
    try:
        devices = {corner: hbt.operating(Q1, stage, corner, table) for corner in corners.names()}
    except ValueError as error:
        raise SizingError(f"stage_one.current_ma = {stage:g} mA is outside what Q1 can be sized for: {error}") from None
    typical = devices["tt"]

    cin = passives.cmim_repeated(bypass_pf(request))
    cdec = passives.cmim_repeated(bypass_pf(request))
    chosen, target_ohm = choose_match(devices, cin["c_pf"], request)
    cex = passives.cmim(chosen.cex_pf)

    # d is drawn on a 10 nm grid and Cex on the 5 nm grid, so Lg is tuned again for what is drawn
    solved = solve_match(typical, chosen.spiral, cex["c_pf"], cin["c_pf"], request, target_ohm)
    d_um = max(round(round(solved.d_um / SPIRAL_GRID_UM) * SPIRAL_GRID_UM, 2), chosen.spiral.minimum_d_um())
    match = resonate(typical, Match(chosen.spiral, d_um, cex["c_pf"], cin["c_pf"], solved.lg_nh), request)
    spiral = match.spiral

    reference_ma, ratio = reference_current(typical, request, spiral, d_um, table)
    rb = passives.rppd(RB_OHM, RPPD_FEED_WIDTH_UM)
    rb_ref = passives.rppd(RB_OHM * ratio, RPPD_FEED_WIDTH_UM)
    top_ohm, bottom_ohm = divider(request, spiral, d_um, table)
    divider_top = passives.rppd(top_ohm, RPPD_DIVIDER_WIDTH_UM)
    divider_bottom = passives.rppd(bottom_ohm, RPPD_DIVIDER_WIDTH_UM)
    vce = cascode_vce(request, divider_top["ohm"], divider_bottom["ohm"], spiral, d_um, table)
    check_vce(vce)

    rail_ma = stage + reference_ma + request.vcc_v / (divider_top["ohm"] + divider_bottom["ohm"]) * 1e3
    if rail_ma > request.rf_rail_budget_ma:
        raise SizingError(f"stage one alone draws {rail_ma:.2f} mA, over the {request.rf_rail_budget_ma} mA budget")

    def predict(corner):
        device = devices[corner]
        worst, worst_at = equations.worst_of_band(*band_reflection(device, match, request, corner))
        impedance = package_impedance(device, match, centre, request, corner)
        return {
            "rezin_ohm": round(impedance.real, 3),
            "imzin_ohm": round(impedance.imag, 3),
            "s11_db_worst": round(worst, 3),
            "s11_worst_ghz": round(worst_at / 1e9, 4),
            "f0_ghz": round(resonance_ghz(device, match, request, corner), 4),
        }

    def edge(frequency_ghz):
        impedance = package_impedance(typical, match, frequency_ghz * 1e9, request)
        return round(float(equations.reflection_db(impedance, request.source_ohm)), 3)

    centre_impedance = package_impedance(typical, match, centre, request)
    ls_nh = spiral.inductance_nh(d_um)
    lg_r = 2 * math.pi * centre * match.lg_nh * 1e-9 / LG_Q
    cold = {name: hbt.operating(device, stage, "slow_cold", table) for name, device in (("q1", Q1), ("q2", Q2))}

    return {
        "band_ghz": [request.low_ghz, request.high_ghz],
        "centre_ghz": request.centre_ghz,
        "source_ohm": request.source_ohm,
        "vcc_v": request.vcc_v,
        "stage_current_ma": stage,
        "q1": {"instances": Q1.instances, "nx": Q1.nx},
        "q2": {"instances": Q2.instances, "nx": Q2.nx},
        "qref": {"instances": QREF.instances, "nx": QREF.nx},
        "mirror_ratio": int(ratio),
        "ls": {"w_um": spiral.w_um, "s_um": spiral.s_um, "d_um": d_um, "turns": spiral.turns,
               "l_nh": round(ls_nh, 4), "r_dc_ohm": round(spiral.resistance_ohm(d_um), 4),
               "r_centre_ohm": round(spiral.resistance_ohm(d_um, centre), 4)},
        "cex": cex,
        "cin": cin,
        "rb": rb,
        "rb_ref": rb_ref,
        "divider_top": divider_top,
        "divider_bottom": divider_bottom,
        "cdec": cdec,
        "lg_nh": round(match.lg_nh, 4),
        "lg_q": LG_Q,
        "lg_r_ohm": round(lg_r, 4),
        "pad_ff": PAD_FF,
        "tank_stand_in_ohm": TANK_STAND_IN_OHM,
        "ibias_ua": round(reference_ma * 1e3, 3),
        "rf_rail_ma": round(rail_ma, 4),
        "q1_tt": {"gm_ms": round(typical.gm_s * 1e3, 3), "cpi_ff": round(typical.cpi_f * 1e15, 3),
                  "cmu_ff": round(typical.cmu_f * 1e15, 3), "rb_ohm": round(typical.rb_ohm, 3),
                  "re_ohm": round(typical.re_ohm, 3), "vbe_v": round(typical.vbe_v, 4),
                  "beta": round(typical.beta, 1)},
        "vbe_slow_cold_v": {name: round(figures.vbe_v, 4) for name, figures in cold.items()},
        "vce": vce,
        "predicted": {
            "rezin_ohm": round(centre_impedance.real, 3),
            "imzin_ohm": round(centre_impedance.imag, 3),
            "rezin_target_ohm": round(target_ohm, 3),
            "rezin_core_ohm": round(typical.gm_s * ls_nh * 1e-9 / (typical.cpi_f + cex["c_pf"] * 1e-12), 3),
            "s11_db_low_edge": edge(request.low_ghz),
            "s11_db_centre": edge(request.centre_ghz),
            "s11_db_high_edge": edge(request.high_ghz),
            "f0_ghz": round(resonance_ghz(typical, match, request), 4),
            "reference": "package side of Lg",
            "wiring_ff": {"base": WIRING_BASE_FF, "emitter": WIRING_EMITTER_FF},
            "corners": {corner: predict(corner) for corner in corners.names()},
        },
    }

"""Sizing of stage one: the degenerated cascode, its input match, base feed and cascode divider."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, fsolve

from cestune.sizing import equations, hbt, passives, spiral_estimate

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

# feed resistor of Q1; at 3 kohm its noise adds about 0.3 dB behind the input match
RB_OHM = 3000.0
RPPD_FEED_WIDTH_UM = 0.5
RPPD_DIVIDER_WIDTH_UM = 1.0

# reactance of the DC block and the cascode decoupling at the low band edge
BYPASS_OHM = 20.0

VCE_MIN_V = 0.4
VCE_MAX_V = 1.6
VCE_MARGIN_V = 0.03
DIVIDER_CURRENT_MA = 0.1

# tank one is not sized yet; the bench loads Q2 with this resistance in its place
TANK_STAND_IN_OHM = 300.0

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BAND_POINTS = 64


class SizingError(ValueError):
    pass


@dataclass
class Spiral:
    w_um: float
    s_um: float
    turns: int

    def minimum_d_um(self):
        """Smallest inner diameter that the kit's inductor2 PCell accepts for two turns."""
        root = math.sqrt(2)
        if self.turns != 2:
            raise SizingError("the spiral's lower bound on d is known for two turns only")
        first = _grid(self.w_um / root + self.s_um / 2)
        crossing = _grid(self.s_um * 0.4143)
        return _grid((first + crossing + 0.02 + self.w_um) * 2 * (1 + root) + 0.01)

    def inductance_nh(self, d_um):
        return spiral_estimate.inductance_nh(self.w_um, self.s_um, d_um, self.turns)

    def resistance_ohm(self, d_um, frequency_hz=0.0):
        return spiral_estimate.resistance_ohm(self.w_um, self.s_um, d_um, self.turns, frequency_hz)

    def diameter_for(self, inductance_nh):
        return brentq(lambda d: self.inductance_nh(d) - inductance_nh, 1.0, 2000.0)


def _grid(value, grid=0.005):
    return math.floor(value / grid + 0.5) * grid


def parameters(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, frequency_hz, request):
    ls_h = spiral.inductance_nh(d_um) * 1e-9
    lg_h = lg_nh * 1e-9
    omega = 2 * math.pi * frequency_hz
    return {
        "gm": operating.gm_s,
        "gpi": operating.gpi_s,
        "cpi": operating.cpi_f,
        "rb": operating.rb_ohm,
        "cex": cex_pf * 1e-12,
        "ls": ls_h,
        "rls": spiral.resistance_ohm(d_um, frequency_hz) + operating.re_ohm,
        "rfeed": RB_OHM,
        "cin": cin_pf * 1e-12,
        "cpad": PAD_FF * 1e-15,
        "lg": lg_h,
        "rlg": omega * lg_h / LG_Q,
    }


def package_impedance(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, frequency_hz, request):
    values = parameters(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, frequency_hz, request)
    return complex(equations.evaluate("package", frequency_hz, values))


def match(operating, spiral, cex_pf, cin_pf, request):
    """d and Lg that give exactly the source resistance at the band centre, at the package side of Lg."""
    centre = request.centre_ghz * 1e9

    def error(unknowns):
        d_um, lg_nh = unknowns
        impedance = package_impedance(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, centre, request)
        return [impedance.real - request.source_ohm, impedance.imag]

    start_d = spiral.diameter_for(0.5)
    solution, _, status, message = fsolve(error, [start_d, 7.0], full_output=True)
    if status != 1 or min(solution) <= 0:
        raise SizingError(f"no input match with Cex {cex_pf} pF and w {spiral.w_um} um: {message}")
    return float(solution[0]), float(solution[1])


def resonate(operating, spiral, d_um, cex_pf, cin_pf, request):
    """Lg that cancels the reactance at the band centre for a fixed spiral."""
    centre = request.centre_ghz * 1e9

    def reactance(lg_nh):
        return package_impedance(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, centre, request).imag

    return brentq(reactance, 0.01, 100.0)


def band_reflection(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, request, points=BAND_POINTS):
    frequencies = np.linspace(request.low_ghz, request.high_ghz, points) * 1e9
    values = [equations.reflection_db(package_impedance(operating, spiral, d_um, cex_pf, cin_pf, lg_nh, f, request),
                                      request.source_ohm) for f in frequencies]
    return frequencies, np.array(values)


def choose_match(operating, cin_pf, request):
    """Widest spiral, then the Cex in its range with the best worst-of-band reflection."""
    for width in SPIRAL_WIDTHS_UM:
        spiral = Spiral(width, SPIRAL_SPACE_UM, SPIRAL_TURNS)
        best = None
        for cex_pf in np.round(np.arange(CEX_RANGE_PF[0], CEX_RANGE_PF[1] + 1e-9, 0.01), 3):
            try:
                d_um, lg_nh = match(operating, spiral, cex_pf, cin_pf, request)
            except SizingError:
                continue
            ls_nh = spiral.inductance_nh(d_um)
            if d_um < spiral.minimum_d_um() or not LS_RANGE_NH[0] <= ls_nh <= LS_RANGE_NH[1]:
                continue
            worst, _ = equations.worst_of_band(*band_reflection(operating, spiral, d_um, cex_pf, cin_pf, lg_nh,
                                                                request, points=16))
            if best is None or worst < best[0]:
                best = (worst, spiral, float(cex_pf), d_um)
        if best is not None:
            return best[1:]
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
    supplies = {"tt": request.vcc_v, "slow_cold": request.vcc_min_v, "slow_hot": request.vcc_min_v,
                "fast_hot": request.vcc_max_v}
    result = {}
    for corner, vcc in supplies.items():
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
    operating_q1 = hbt.operating(Q1, stage, "tt", table)

    cin = passives.cmim(bypass_pf(request))
    cdec = passives.cmim(bypass_pf(request))
    spiral, cex_target, d_um = choose_match(operating_q1, cin["c_pf"], request)
    cex = passives.cmim(cex_target)

    # d is drawn on a 10 nm grid, so Lg is tuned again for the drawn spiral and the drawn Cex
    d_um = max(round(round(d_um / SPIRAL_GRID_UM) * SPIRAL_GRID_UM, 2), spiral.minimum_d_um())
    _, lg_nh = match(operating_q1, spiral, cex["c_pf"], cin["c_pf"], request)
    lg_nh = resonate(operating_q1, spiral, d_um, cex["c_pf"], cin["c_pf"], request)

    reference_ma, ratio = reference_current(operating_q1, request, spiral, d_um, table)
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
        device = hbt.operating(Q1, stage, corner, table)
        frequencies, values = band_reflection(device, spiral, d_um, cex["c_pf"], cin["c_pf"], lg_nh, request)
        worst, worst_at = equations.worst_of_band(frequencies, values)
        impedance = package_impedance(device, spiral, d_um, cex["c_pf"], cin["c_pf"], lg_nh, centre, request)
        return {
            "rezin_ohm": round(impedance.real, 3),
            "imzin_ohm": round(impedance.imag, 3),
            "s11_db_worst": round(worst, 3),
            "s11_worst_ghz": round(worst_at / 1e9, 4),
        }

    def edge(frequency_ghz):
        impedance = package_impedance(operating_q1, spiral, d_um, cex["c_pf"], cin["c_pf"], lg_nh,
                                      frequency_ghz * 1e9, request)
        return round(float(equations.reflection_db(impedance, request.source_ohm)), 3)

    centre_impedance = package_impedance(operating_q1, spiral, d_um, cex["c_pf"], cin["c_pf"], lg_nh, centre,
                                         request)
    ls_nh = spiral.inductance_nh(d_um)
    ct_f = operating_q1.cpi_f + cex["c_pf"] * 1e-12
    lg_r = 2 * math.pi * centre * lg_nh * 1e-9 / LG_Q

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
               "l_nh": round(ls_nh, 4), "r_ohm_dc": round(spiral.resistance_ohm(d_um), 4),
               "r_ohm_centre": round(spiral.resistance_ohm(d_um, centre), 4)},
        "cex": cex,
        "cin": cin,
        "rb": rb,
        "rb_ref": rb_ref,
        "divider_top": divider_top,
        "divider_bottom": divider_bottom,
        "cdec": cdec,
        "lg_nh": round(lg_nh, 4),
        "lg_q": LG_Q,
        "lg_r_ohm": round(lg_r, 4),
        "pad_ff": PAD_FF,
        "tank_stand_in_ohm": TANK_STAND_IN_OHM,
        "ibias_ua": round(reference_ma * 1e3, 3),
        "rf_rail_ma": round(rail_ma, 4),
        "q1_tt": {"gm_ms": round(operating_q1.gm_s * 1e3, 3), "cpi_ff": round(operating_q1.cpi_f * 1e15, 3),
                  "rb_ohm": round(operating_q1.rb_ohm, 3), "re_ohm": round(operating_q1.re_ohm, 3),
                  "vbe_v": round(operating_q1.vbe_v, 4), "beta": round(operating_q1.beta, 1)},
        "vbe_slow_cold_v": {"q1": round(hbt.operating(Q1, stage, "slow_cold", table).vbe_v, 4),
                            "q2": round(hbt.operating(Q2, stage, "slow_cold", table).vbe_v, 4)},
        "vce": vce,
        "predicted": {
            "rezin_ohm": round(centre_impedance.real, 3),
            "imzin_ohm": round(centre_impedance.imag, 3),
            "rezin_core_ohm": round(operating_q1.gm_s * ls_nh * 1e-9 / ct_f, 3),
            "s11_db_low_edge": edge(request.low_ghz),
            "s11_db_centre": edge(request.centre_ghz),
            "s11_db_high_edge": edge(request.high_ghz),
            "f0_ghz": request.centre_ghz,
            "reference": "package side of Lg",
            "corners": {corner: predict(corner) for corner in CORNERS},
        },
    }

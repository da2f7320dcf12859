"""Current-sheet estimate of an octagonal spiral, used by the sizing where no spiral model is given.

d is the inner diameter across flats, as in the kit's inductor2; each turn adds w + s on every side.
"""

import math

from cestune import process

OCTAGON = (1.07, 2.29, 0.0, 0.19)


def outer_diameter_um(w_um, s_um, d_um, turns):
    return d_um + 2 * (turns * w_um + (turns - 1) * s_um)


def inductance_nh(w_um, s_um, d_um, turns):
    if min(w_um, d_um, turns) <= 0 or s_um < 0:
        raise ValueError(f"no spiral with w {w_um} um, s {s_um} um, d {d_um} um and {turns} turns")
    outer = outer_diameter_um(w_um, s_um, d_um, turns)
    average = (outer + d_um) / 2
    fill = (outer - d_um) / (outer + d_um)
    c1, c2, c3, c4 = OCTAGON
    henry = process.MU_0 * turns**2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill**2)
    return henry * 1e9


def trace_length_um(w_um, s_um, d_um, turns):
    flats = [d_um + w_um + 2 * k * (w_um + s_um) for k in range(turns)]
    return sum(8 * diameter * math.tan(math.pi / 8) for diameter in flats)


def resistance_ohm(w_um, s_um, d_um, turns, frequency_hz=0.0, temperature_c=process.T_NOMINAL_C):
    """Series resistance of the TopMetal2 trace, with a skin-effect factor for current on both faces."""
    sheet = process.sheet_resistance("TopMetal2", "typical", temperature_c)
    direct = sheet * trace_length_um(w_um, s_um, d_um, turns) / w_um
    if frequency_hz <= 0:
        return direct
    thickness = process.THICKNESS["TopMetal2"]
    depth = math.sqrt(sheet * thickness / (math.pi * frequency_hz * process.MU_0))
    ratio = thickness / (2 * depth)
    return direct * max(1.0, ratio / (1 - math.exp(-ratio)))


def end_capacitance_f(w_um, s_um, d_um, turns):
    """Half the plate capacitance of the TopMetal2 turns to a Metal1 shield."""
    flats = [d_um + w_um + 2 * k * (w_um + s_um) for k in range(turns)]
    area = sum(8 * math.tan(math.pi / 8) * diameter * w_um for diameter in flats) * 1e-12
    thickness = process.oxide_between("Metal1", "TopMetal2")
    return process.EPSILON_0 * process.EPSILON_OXIDE * area / thickness / 2

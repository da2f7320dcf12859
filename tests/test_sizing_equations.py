import math

import numpy as np
import pytest
import sympy

from cestune.sizing import equations

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CENTRE = 2.165e9


def hand_values(**changes):
    # Q1 at 3 mA and 27 C: gm = Ic / VT = 3e-3 / 0.025865 = 0.11599 S
    thermal_voltage = BOLTZMANN * 300.15 / CHARGE
    values = {
        "gm": 3e-3 / thermal_voltage, "gpi": 0.0, "cpi": 0.1e-12, "cmu": 0.0, "rb": 0.0, "re": 0.0,
        "cex": 0.7e-12, "ls": 0.4e-9, "rls": 0.0, "cls": 0.0, "rfeed": 1e15, "cbase": 0.0, "cin": 1.0, "cpad": 0.0,
        "lg": 6.355e-9, "rlg": 0.0,
    }
    values.update(changes)
    return values


def test_ideal_limit_is_the_textbook_form():
    s, gm, cpi, cex, ls = equations.s, equations.gm, equations.cpi, equations.cex, equations.ls
    textbook = 1 / (s * (cpi + cex)) + s * ls + gm * ls / (cpi + cex)
    assert sympy.simplify(equations.ideal_impedance() - textbook) == 0


def test_real_part_against_hand_calculation():
    # Re(Zin) = gm Ls / (Cpi + Cex) = 0.11599 * 0.4e-9 / 0.8e-12 = 57.99 ohm
    impedance = equations.evaluate("core", CENTRE, hand_values())
    assert impedance.real == pytest.approx(57.99, rel=0.02)


def test_reactance_against_hand_calculation():
    # w Ls - 1 / (w (Cpi + Cex)) with w = 1.36031e10: 5.441 - 91.891 = -86.45 ohm
    impedance = equations.evaluate("core", CENTRE, hand_values())
    assert impedance.imag == pytest.approx(-86.45, rel=0.02)


def test_package_resonance_with_lg():
    # (Ls + Lg) (Cpi + Cex) = 1 / w0^2 gives Ls + Lg = 6.755 nH at 2.165 GHz, so Lg = 6.355 nH
    impedance = equations.evaluate("package", CENTRE, hand_values())
    assert abs(impedance.imag) < 0.5
    assert impedance.real == pytest.approx(57.99, rel=0.02)


def test_half_current_halves_the_real_part():
    full = equations.evaluate("core", CENTRE, hand_values()).real
    half = equations.evaluate("core", CENTRE, hand_values(gm=hand_values()["gm"] / 2)).real
    assert half == pytest.approx(full / 2, rel=0.02)


def test_emitter_resistance_inside_cex_degenerates_gm():
    # gm / (1 + gm re) Ls / (Cpi + Cex) = 0.11599 / 1.23197 * 0.4e-9 / 0.8e-12 = 47.07 ohm for re = 2 ohm
    impedance = equations.evaluate("core", CENTRE, hand_values(re=2.0))
    assert impedance.real == pytest.approx(47.07, rel=0.03)


def test_cex_bypasses_the_base_resistance():
    plain = equations.evaluate("core", CENTRE, hand_values()).real
    with_rb = equations.evaluate("core", CENTRE, hand_values(rb=5.0)).real
    assert abs(with_rb - plain) < 0.2


def test_missing_parameter_raises():
    values = hand_values()
    del values["cex"]
    with pytest.raises(KeyError, match="cex"):
        equations.evaluate("core", CENTRE, values)


def test_reflection_of_known_loads():
    assert equations.reflection_db(150.0, 50.0) == pytest.approx(20 * math.log10(0.5))
    assert equations.reflection_db(50.0 + 50.0j, 50.0) == pytest.approx(20 * math.log10(abs(50j / (100 + 50j))))


@pytest.mark.parametrize("values, expected", [
    ([-12.0, -7.9, -10.0], (-7.9, 2.0)),
    ([-7.9, -12.0, -10.0], (-7.9, 1.0)),
    ([-10.0, -12.0, -7.9], (-7.9, 3.0)),
    ([-8.1, -8.0], (-8.0, 2.0)),
    ([-8.0, -8.1], (-8.0, 1.0)),
])
def test_worst_of_band_picks_the_greatest(values, expected):
    frequencies = np.arange(1, len(values) + 1, dtype=float)
    assert equations.worst_of_band(frequencies, values) == expected


@pytest.mark.parametrize("frequencies, values", [
    ([], []),
    ([1.0, 2.0], [-10.0]),
    ([1.0, 2.0], [-10.0, float("nan")]),
    ([1.0, float("inf")], [-10.0, -9.0]),
])
def test_worst_of_band_refuses_bad_input(frequencies, values):
    with pytest.raises(ValueError):
        equations.worst_of_band(frequencies, values)


def test_worst_of_band_refuses_text():
    with pytest.raises(ValueError):
        equations.worst_of_band([1.0, 2.0], ["-10", "garbled"])

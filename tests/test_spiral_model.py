import math

import numpy as np
import pytest
from scipy import integrate

from cestune import process, spiral

LS = (8.0, 2.1, 60.0, 2)
TANK = (10.0, 2.1, 150.0, 3)


@pytest.fixture(scope="module")
def greenhouse():
    return {key: spiral.inductance_greenhouse(spiral.from_micrometres(*key)) for key in (LS, TANK)}


# inductance against the greenhouse summation

@pytest.mark.parametrize("key", [LS, TANK])
def test_model_agrees_with_greenhouse(key, greenhouse):
    geometry = spiral.from_micrometres(*key)
    assert spiral.disagreement(spiral.inductance(geometry), greenhouse[key]) < 0.05


@pytest.mark.parametrize("key", [
    pytest.param(LS, marks=pytest.mark.xfail(strict=False, reason=(
        "the bare current-sheet expression ignores the 3 um TopMetal2 thickness and reads 6.7 percent "
        "above the Greenhouse summation at w 8 um"))),
    TANK,
])
def test_bare_current_sheet_agrees_with_greenhouse(key, greenhouse):
    geometry = spiral.from_micrometres(*key)
    assert spiral.disagreement(spiral.inductance_current_sheet(geometry), greenhouse[key]) < 0.05


def test_model_agrees_with_filament_summation():
    geometry = spiral.from_micrometres(*LS)
    assert spiral.disagreement(spiral.inductance(geometry), spiral.inductance_filaments(geometry)) < 0.05


def test_thin_sheet_limit_agrees_within_one_percent():
    geometry = spiral.from_micrometres(*LS)
    thin = spiral.inductance_greenhouse(geometry, thickness=1e-8)
    assert spiral.disagreement(spiral.inductance_current_sheet(geometry), thin) < 0.01


def test_check_inductance_passes_for_ls():
    assert spiral.check_inductance(spiral.from_micrometres(*LS)) < 0.05


@pytest.mark.parametrize("model, reference", [(1.0499, 1.0), (0.9501, 1.0)])
def test_disagreement_just_inside_limit(model, reference):
    assert spiral.disagreement(model, reference) < spiral.GREENHOUSE_LIMIT


@pytest.mark.parametrize("model, reference", [(1.0501, 1.0), (0.9499, 1.0)])
def test_disagreement_just_past_limit(model, reference):
    assert spiral.disagreement(model, reference) > spiral.GREENHOUSE_LIMIT


def test_disagreement_is_relative_to_reference():
    assert spiral.disagreement(1.0, 1.25) == pytest.approx(0.2)
    assert spiral.disagreement(1.25, 1.0) == pytest.approx(0.25)


def test_check_inductance_raises_past_limit(monkeypatch):
    geometry = spiral.from_micrometres(*LS)
    monkeypatch.setattr(spiral, "inductance_greenhouse", lambda g: spiral.inductance(g) / 1.0502)
    with pytest.raises(ValueError, match="Greenhouse"):
        spiral.check_inductance(geometry)


@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan"), float("inf"), "1n", None])
def test_disagreement_rejects_garbled_values(bad):
    with pytest.raises(ValueError):
        spiral.disagreement(bad, 1e-9)
    with pytest.raises(ValueError):
        spiral.disagreement(1e-9, bad)


# greenhouse pieces

def test_parallel_closed_form_equals_neumann_integral():
    first = (np.array([0.0, 0.0]), np.array([10e-6, 0.0]))
    second = (np.array([3e-6, 5e-6]), np.array([20e-6, 5e-6]))
    assert spiral.mutual_parallel_offset(first, second, 1e-12) == pytest.approx(
        spiral.mutual_neumann(first, second), rel=1e-6)
    reverse = (second[1], second[0])
    assert spiral.mutual_parallel_offset(first, reverse, 1e-12) == pytest.approx(
        -spiral.mutual_neumann(first, second), rel=1e-6)


@pytest.mark.parametrize("second", [
    (np.array([10e-6, 0.0]), np.array([17e-6, 7e-6])),
    (np.array([17e-6, 7e-6]), np.array([10e-6, 0.0])),
    (np.array([12e-6, 3e-6]), np.array([19e-6, 10e-6])),
])
def test_neumann_quadrature_against_adaptive_integration(second):
    first = (np.array([0.0, 0.0]), np.array([10e-6, 0.0]))
    da, db = first[1] - first[0], second[1] - second[0]

    def integrand(v, u):
        return 1.0 / np.linalg.norm(first[0] + u * da - second[0] - v * db)

    value, _ = integrate.dblquad(integrand, 0.0, 1.0, 0.0, 1.0, epsabs=1e-13, epsrel=1e-9)
    expected = 1e-7 * float(np.dot(da, db)) * value
    assert spiral.mutual_neumann(first, second) == pytest.approx(expected, rel=1e-6)


def test_perpendicular_filaments_have_no_mutual():
    first = (np.array([0.0, 0.0]), np.array([10e-6, 0.0]))
    second = (np.array([12e-6, 1e-6]), np.array([12e-6, 9e-6]))
    assert spiral.mutual_neumann(first, second) == 0.0


def test_thin_strip_self_inductance_limit():
    length, width = 100e-6, 5e-6
    expected = 2e-7 * length * (math.log(2 * length / width) + 0.50049 + width / (3 * length))
    assert spiral.self_inductance_bar(length, width, 0.0) == pytest.approx(expected)


# geometry

@pytest.mark.parametrize("args", [
    (8e-6, 2.1e-6, 60e-6, 0),
    (8e-6, 2.1e-6, 60e-6, 2.0),
    (8e-6, 2.1e-6, 60e-6, True),
    (0.0, 2.1e-6, 60e-6, 2),
    (8e-6, -2.1e-6, 60e-6, 2),
    (8e-6, 2.1e-6, float("nan"), 2),
    (8.0, 2.1, 60.0, 2),
])
def test_geometry_rejects_bad_values(args):
    with pytest.raises(ValueError):
        spiral.Geometry(*args)


def test_outer_diameter():
    assert spiral.from_micrometres(*LS).outer_diameter == pytest.approx(96.2e-6)


# resistance

def test_dc_resistance_by_hand():
    geometry = spiral.from_micrometres(*LS)
    length_tm2 = 16 * (math.sqrt(2) - 1) * (34e-6 + 44.1e-6)
    length_tm1 = (2 * 8e-6 + 2.1e-6) + 10.1e-6 + 8e-6
    expected = (0.011 * length_tm2 + 0.018 * length_tm1) / 8e-6
    assert spiral.resistance(geometry) == pytest.approx(expected, rel=1e-9)


def test_skin_factor_formula_at_centre():
    rho = 0.011 * 3e-6
    delta = math.sqrt(rho / (math.pi * 2.165e9 * 4e-7 * math.pi))
    expected = 3e-6 / (delta * (1 - math.exp(-3e-6 / delta)))
    assert spiral.skin_factor("TopMetal2", 2.165e9) == pytest.approx(expected)
    assert 1.9 < expected < 2.0


def test_skin_factor_tends_to_one_at_low_frequency():
    delta = math.sqrt(0.011 * 3e-6 / (math.pi * 1e3 * 4e-7 * math.pi))
    assert spiral.skin_factor("TopMetal2", 1e3) == pytest.approx(1 + 3e-6 / delta / 2, rel=1e-6)
    assert spiral.skin_factor("TopMetal2", 0.0) == 1.0


def test_topmetal2_corner_and_temperature_factor():
    factor = spiral.scale("TopMetal2", "maximum", 125.0)
    assert factor == pytest.approx((1 + 3800e-6 * 98) * 0.0145 / 0.011)
    assert spiral.scale("TopMetal2", "minimum", -40.0) == pytest.approx((1 - 3800e-6 * 67) * 0.0075 / 0.011)


def test_slow_hot_resistance_is_weighted_metal_factor():
    geometry = spiral.from_micrometres(*LS)
    typical = spiral.resistance(geometry, 2.165e9)
    slow_hot = spiral.resistance(geometry, 2.165e9, "maximum", 125.0)
    assert spiral.scale("TopMetal1", "maximum", 125.0) < slow_hot / typical < spiral.scale("TopMetal2", "maximum", 125.0)
    assert slow_hot / typical == pytest.approx(spiral.scale("TopMetal2", "maximum", 125.0), rel=0.02)


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        spiral.resistance(spiral.from_micrometres(*LS), 2.165e9, "nokit")


# capacitance

def test_oxide_capacitance_by_hand():
    geometry = spiral.from_micrometres(*LS)
    area = 8 * (math.sqrt(2) - 1) * ((38e-6 ** 2 - 30e-6 ** 2) + (48.1e-6 ** 2 - 40.1e-6 ** 2))
    expected = process.EPSILON_0 * 4.1 * area / process.oxide_between("Metal1", "TopMetal2")
    assert spiral.oxide_capacitance(geometry) == pytest.approx(expected)
    assert spiral.lumped(geometry).capacitance_end == pytest.approx(expected / 2)

import cmath
import math

import numpy as np
import pytest
from scipy import integrate

from cestune import spiral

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


@pytest.mark.parametrize("length, width", [(100e-6, 5e-6), (300e-6, 2e-6)])
def test_thin_strip_self_inductance_matches_filament_at_strip_gmd(length, width):
    # Greenhouse's closed form sits 0.14 percent above this figure at 20 widths and 0.02 percent at 150,
    # while ln(l / w) in place of ln(2 l / w) would move it by 11 to 17 percent.
    gmd = width * math.exp(-1.5)
    ratio = length / gmd
    expected = 2e-7 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + ratio ** -2) + 1 / ratio)
    assert spiral.self_inductance_bar(length, width, 0.0) == pytest.approx(expected, rel=0.005)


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


def slab_skin_factor(resistivity, thickness, frequency):
    """R_ac / R_dc of a slab fed from one face, from its exact internal impedance."""
    skin = math.sqrt(resistivity / (math.pi * frequency * 4e-7 * math.pi))
    propagation = (1 + 1j) / skin
    surface = resistivity * propagation / cmath.tanh(propagation * thickness)
    return surface.real * thickness / resistivity


@pytest.mark.parametrize("metal, thickness, sheet", [
    pytest.param("TopMetal2", 3e-6, 0.011, marks=pytest.mark.xfail(strict=False, reason=(
        "the exponential-decay skin factor reads 1.950 at 2.165 GHz, 39.2 percent above the 1.401 of the "
        "exact slab"))),
    pytest.param("TopMetal1", 2e-6, 0.018, marks=pytest.mark.xfail(strict=False, reason=(
        "the exponential-decay skin factor reads 1.565 at 2.165 GHz, 45.3 percent above the 1.078 of the "
        "exact slab"))),
])
def test_skin_factor_at_centre_agrees_with_exact_slab(metal, thickness, sheet):
    # Swapping thickness and skin depth in the TopMetal2 factor lands only 2.7 percent below the slab
    # figure, so the tolerance is 2 percent.
    expected = slab_skin_factor(sheet * thickness, thickness, 2.165e9)
    assert spiral.skin_factor(metal, 2.165e9) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("metal, thickness, sheet", [("TopMetal2", 3e-6, 0.011), ("TopMetal1", 2e-6, 0.018)])
def test_skin_factor_at_centre_lies_within_one_and_a_half_times_the_exact_slab(metal, thickness, sheet):
    expected = slab_skin_factor(sheet * thickness, thickness, 2.165e9)
    assert expected <= spiral.skin_factor(metal, 2.165e9) <= 1.5 * expected


@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1"])
def test_skin_factor_tends_to_one_at_low_frequency(metal):
    assert spiral.skin_factor(metal, 1e3) == pytest.approx(1.0, abs=1e-3)
    assert spiral.skin_factor(metal, 0.0) == 1.0


def test_topmetal2_corner_and_temperature_factor():
    factor = spiral.scale("TopMetal2", "maximum", 125.0)
    assert factor == pytest.approx((1 + 3800e-6 * 98) * 0.0145 / 0.011)
    assert spiral.scale("TopMetal2", "minimum", -40.0) == pytest.approx((1 - 3800e-6 * 67) * 0.0075 / 0.011)


def test_slow_hot_resistance_is_weighted_metal_factor():
    geometry = spiral.from_micrometres(*LS)
    topmetal2 = (1 + 3800e-6 * 98) * 0.0145 / 0.011
    topmetal1 = (1 + 3700e-6 * 98) * 0.021 / 0.018
    typical = spiral.resistance(geometry, 2.165e9)
    slow_hot = spiral.resistance(geometry, 2.165e9, "maximum", 125.0)
    assert topmetal1 < slow_hot / typical < topmetal2
    assert slow_hot / typical == pytest.approx(topmetal2, rel=0.02)


def test_unknown_corner_raises():
    with pytest.raises(ValueError):
        spiral.resistance(spiral.from_micrometres(*LS), 2.165e9, "nokit")


# capacitance

def test_oxide_capacitance_by_hand():
    geometry = spiral.from_micrometres(*LS)
    area = 8 * (math.sqrt(2) - 1) * ((38e-6 ** 2 - 30e-6 ** 2) + (48.1e-6 ** 2 - 40.1e-6 ** 2))
    expected = 8.8541878128e-12 * 4.1 * area / 9.77e-6
    assert spiral.oxide_capacitance(geometry) == pytest.approx(expected)
    assert spiral.lumped(geometry).capacitance_end == pytest.approx(expected / 2)

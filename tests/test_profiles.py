import math
import types

import pytest

from cestune.sizing import input_stage, passives, profiles

LIMITS = {"s21_db": 15.0 + profiles.MARGINS["s21_db"], "nf_db": 3.0 - profiles.MARGINS["nf_db"],
          "iip3_dbm": -10.0 + profiles.MARGINS["iip3_dbm"]}


def figures(s21=20.0, nf=2.0, iip3=-5.0):
    return {"s21_db": s21, "nf_db": nf, "iip3_dbm": iip3}


def split_of(stage_one_ma, stage_two_ma, found):
    return profiles.SplitCandidate(stage_one_ma, stage_two_ma, found)


# gain split

def test_split_takes_the_least_current_that_keeps_the_margins():
    cheap, dear = split_of(2.4, 1.5, figures()), split_of(3.0, 2.0, figures(s21=25.0))
    assert profiles.choose_split([cheap, dear]) == profiles.ChosenSplit(cheap, True)
    assert profiles.choose_split([dear, cheap]) == profiles.ChosenSplit(cheap, True)


def test_split_of_equal_currents_takes_the_greater_margin():
    narrow, wide = split_of(2.4, 2.0, figures(s21=17.0, nf=1.5)), split_of(3.0, 1.4, figures(s21=19.0, nf=1.5))
    assert profiles.choose_split([narrow, wide]).candidate == wide
    assert profiles.choose_split([wide, narrow]).candidate == wide


def test_split_skips_a_cheaper_candidate_that_misses_a_margin():
    noisy, quiet = split_of(2.0, 1.5, figures(nf=LIMITS["nf_db"] + 0.01)), split_of(3.0, 1.5, figures())
    assert profiles.choose_split([noisy, quiet]) == profiles.ChosenSplit(quiet, True)
    assert profiles.choose_split([quiet, noisy]) == profiles.ChosenSplit(quiet, True)


@pytest.mark.parametrize("name, inside, outside", [
    ("s21_db", LIMITS["s21_db"] + 0.01, LIMITS["s21_db"] - 0.01),
    ("nf_db", LIMITS["nf_db"] - 0.01, LIMITS["nf_db"] + 0.01),
    ("iip3_dbm", LIMITS["iip3_dbm"] + 0.01, LIMITS["iip3_dbm"] - 0.01),
])
def test_each_margin_either_side(name, inside, outside):
    assert profiles.choose_split([split_of(3.0, 1.5, dict(figures(), **{name: inside}))]).keeps_margins is True
    assert profiles.choose_split([split_of(3.0, 1.5, dict(figures(), **{name: outside}))]).keeps_margins is False


def test_split_without_a_feasible_candidate_takes_the_least_miss():
    worse, better = split_of(2.4, 1.5, figures(iip3=-14.0)), split_of(3.0, 3.0, figures(iip3=-12.0))
    assert profiles.choose_split([worse, better]) == profiles.ChosenSplit(better, False)
    assert profiles.choose_split([better, worse]) == profiles.ChosenSplit(better, False)


def test_split_of_equal_least_misses_takes_the_smaller_total_miss():
    # both miss IIP3 by the same; one also misses S21
    both, one = split_of(2.4, 1.5, figures(s21=16.0, iip3=-12.0)), split_of(2.4, 2.0, figures(s21=20.0, iip3=-12.0))
    assert profiles.choose_split([both, one]) == profiles.ChosenSplit(one, False)
    assert profiles.choose_split([one, both]) == profiles.ChosenSplit(one, False)


@pytest.mark.parametrize("candidate", [
    split_of(3.0, 1.5, figures(s21=math.nan)), split_of(3.0, 1.5, figures(nf=None)),
    split_of(3.0, "1.5", figures()),
    split_of(3.0, 1.5, {"s21_db": 20.0}), split_of(True, 1.5, figures()),
])
def test_garbled_split_candidate_raises(candidate):
    with pytest.raises(profiles.ProfileError):
        profiles.choose_split([split_of(2.4, 1.5, figures()), candidate])


def test_no_split_candidate_raises():
    with pytest.raises(profiles.ProfileError):
        profiles.choose_split([])


def test_stage_one_options_keep_room_for_the_dac():
    options = profiles.stage_one_options(3.0)
    assert max(options) / min(options) == pytest.approx(profiles.STAGE_ONE_SPAN, rel=1e-3)
    assert max(options) == 3.0


@pytest.mark.parametrize("currents", [[3.0, 2.31], [2.31, 3.0], [2.5, 3.0, 2.4]])
def test_stage_one_ratio_just_inside(currents):
    assert profiles.check_stage_one_ratio(currents) <= 1.3


@pytest.mark.parametrize("currents", [[3.0, 2.3], [2.3, 3.0, 2.5]])
def test_stage_one_ratio_just_past(currents):
    with pytest.raises(profiles.ProfileError, match="more than 1.3 apart"):
        profiles.check_stage_one_ratio(currents)


@pytest.mark.parametrize("currents", [[], [3.0, None], [3.0, math.nan], [3.0, 0.0], [True, 2.5]])
def test_stage_one_ratio_of_garbled_currents_raises(currents):
    with pytest.raises(profiles.ProfileError):
        profiles.check_stage_one_ratio(currents)


# cascade

def test_cascade_of_two_equal_intercepts_by_hand():
    # 1 mW and 1 mW: 1 / (1/1 + 1/1) = 0.5 mW, -3.0103 dBm
    assert profiles.cascade_iip3([0.0, 0.0]) == pytest.approx(-3.0103, abs=1e-4)


def test_cascade_is_bounded_by_the_weaker_device_in_either_order():
    # 1 mW and 0.1 mW: 1 / (1 + 10) = 0.0909 mW, -10.414 dBm
    assert profiles.cascade_iip3([0.0, -10.0]) == pytest.approx(-10.4139, abs=1e-4)
    assert profiles.cascade_iip3([-10.0, 0.0]) == pytest.approx(-10.4139, abs=1e-4)


@pytest.mark.parametrize("values", [[], [0.0, math.nan], [0.0, None], ["0"]])
def test_garbled_cascade_raises(values):
    with pytest.raises(profiles.ProfileError):
        profiles.cascade_iip3(values)


# estimates on hand-checkable networks

def bare_model(build, temperature_c=27.0):
    model = object.__new__(profiles.Model)
    model.design = types.SimpleNamespace(request=types.SimpleNamespace(source_ohm=50.0, load_ohm=50.0))
    model.passive = passives.Passives(1.0, "typical", temperature_c)
    model.network = build
    return model


def transconductor(gm, input_ohm, temperature_c):
    def build(setting, frequency_hz):
        network = profiles.Network(frequency_hz, temperature_c)
        network.add("package", "gnd", 1 / 50.0, kelvin=profiles.REFERENCE_K)
        network.add("package", "gnd", 1 / input_ohm)
        network.transconductance("gnd", "rfout", "package", "gnd", gm)
        network.add("rfout", "gnd", 1 / 50.0, kelvin=0)
        return network
    return build


def test_s21_by_hand():
    # v(package) = 0.5 v_s across 50 || 50, v(rfout) = gm 0.5 v_s 50, S21 = 2 v(rfout) / v_s = 50 gm = 5
    model = bare_model(transconductor(0.1, 50.0, 27.0))
    assert model.figures(None, 2e9)["s21_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-9)


def test_nf_of_a_matched_termination_by_hand():
    # a 50 ohm termination at 290 K adds as much noise at the output as the source: F = 2
    model = bare_model(transconductor(0.1, 50.0, profiles.REFERENCE_K - 273.15))
    assert model.figures(None, 2e9)["nf_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)


def test_nf_follows_the_temperature_of_the_termination():
    # at 580 K the termination adds twice the source's noise: F = 3
    model = bare_model(transconductor(0.1, 50.0, 2 * profiles.REFERENCE_K - 273.15))
    assert model.figures(None, 2e9)["nf_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-9)


def driven_junction(setting, frequency_hz):
    network = profiles.Network(frequency_hz, 27.0)
    network.add("package", "gnd", 1 / 50.0, kelvin=profiles.REFERENCE_K)
    network.add("package", "q_bi", 1e9, kelvin=0)
    network.add("q_ei", "gnd", 1e9, kelvin=0)
    network.transconductance("c", "q_ei", "q_bi", "q_ei", 0.04)
    network.add("c", "gnd", 1 / 50.0, kelvin=0)
    network.add("c", "rfout", 1e9, kelvin=0)
    return network


def test_iip3_of_an_exponential_junction_by_hand():
    # driven from an open-circuit source, v_be = v_s, and a1 / a3 = 6 VT^2 gives an intercept amplitude of
    # sqrt(4 / 3 * 6) VT = sqrt(8) VT; the available power is that squared over 8 x 50 ohm
    vt = profiles.thermal_voltage(27.0)
    gm = 0.04
    junction = profiles.Junction("q", "c", gm, gm / (2 * vt), gm / (6 * vt ** 2), 0.0)
    model = bare_model(driven_junction)
    expected = 10 * math.log10(8 * vt ** 2 / (8 * 50.0) / 1e-3)
    assert expected == pytest.approx(-18.74, abs=0.01)
    assert model.iip3_dbm(None, 2e9, nonlinear=[junction]) == pytest.approx(expected, abs=0.01)


def test_iip3_falls_by_the_third_order_coefficient():
    vt = profiles.thermal_voltage(27.0)
    gm = 0.04
    model = bare_model(driven_junction)
    once = profiles.Junction("q", "c", gm, 0.0, gm / (6 * vt ** 2), 0.0)
    twice = profiles.Junction("q", "c", gm, 0.0, 2 * gm / (6 * vt ** 2), 0.0)
    difference = model.iip3_dbm(None, 2e9, nonlinear=[once]) - model.iip3_dbm(None, 2e9, nonlinear=[twice])
    assert difference == pytest.approx(10 * math.log10(2.0), abs=0.01)


def exponential_table(temperature_c=27.0, nx=4):
    vt = profiles.thermal_voltage(temperature_c)
    rows = [{"ic_ma": current, "gm_ms": current / vt, "temp_c": temperature_c}
            for current in (0.08, 0.2, 0.4, 0.6, 0.8, 1.2, 2.0)]
    return {("tt", nx): rows}


@pytest.mark.parametrize("current_ma", [0.5, 1.2, 3.0, 6.0])
def test_series_of_an_ideal_exponential_by_hand(current_ma):
    # Ic = Is exp(V / VT): a1 = Ic / VT, a2 = Ic / (2 VT^2), a3 = Ic / (6 VT^3), for four instances in parallel
    vt = profiles.thermal_voltage(27.0)
    a1, a2, a3 = profiles.series(input_stage.Q1, current_ma, "tt", exponential_table())
    total = current_ma * 1e-3
    assert (a1, a2, a3) == pytest.approx((total / vt, total / (2 * vt ** 2), total / (6 * vt ** 3)), rel=1e-6)


def test_series_of_the_kit_table_at_stage_one():
    from cestune.sizing import hbt
    table = hbt.read_table()
    vt = profiles.thermal_voltage(27.0)
    a1, a2, a3 = profiles.series(input_stage.Q1, 3.0, "tt", table)
    assert a1 == pytest.approx(hbt.operating(input_stage.Q1, 3.0, "tt", table).gm_s, rel=0.02)
    # high injection bends the curve: both ratios lie below the exponential's
    assert 0.7 < a2 / (a1 / (2 * vt)) < 1.0
    assert 0.4 < a3 / (a1 / (6 * vt ** 2)) < 0.9


def test_series_outside_the_table_raises():
    from cestune.sizing import hbt
    with pytest.raises(profiles.ProfileError, match="outside the table"):
        profiles.series(input_stage.Q1, 40.0, "tt", hbt.read_table())


def driven_node(setting, frequency_hz):
    network = profiles.Network(frequency_hz, 27.0)
    network.add("package", "gnd", 1 / 50.0, kelvin=profiles.REFERENCE_K)
    network.add("package", "t", 1e9, kelvin=0)
    network.add("t", "rfout", 1e9, kelvin=0)
    return network


def test_iip3_of_a_nonlinear_capacitor_by_hand():
    # the node sits at the open-circuit source voltage A; the product current w3 (3/4) q3 A^3 flows into the
    # 50 ohm source, and the intercept lies where A equals its voltage: A^2 = 1 / (w3 3/4 q3 50)
    q3 = 1e-13
    product_hz = 2 * (2e9 - 20e6) - (2e9 + 20e6)
    amplitude_squared = 1 / (2 * math.pi * product_hz * 0.75 * q3 * 50.0)
    expected = 10 * math.log10(amplitude_squared / (8 * 50.0) / 1e-3)
    model = bare_model(driven_node)
    found = model.iip3_dbm(None, 2e9, nonlinear=[profiles.Varactors("bank", "t", 0.0, q3)])
    assert found == pytest.approx(expected, abs=0.01)


def corner_figures(s21, nf, iip3):
    return {"s21_db": s21, "nf_db": nf, "iip3_dbm": iip3}


@pytest.mark.parametrize("order", [("slow_hot", "slow_cold"), ("slow_cold", "slow_hot")])
def test_worst_figures_take_each_figure_from_its_own_corner_in_either_order(order):
    found = {"slow_hot": corner_figures(10.0, 4.5, -6.0), "slow_cold": corner_figures(19.0, 2.0, -14.0)}
    worst = profiles.worst_figures({corner: found[corner] for corner in order})
    assert (worst["s21_db"], worst["nf_db"], worst["iip3_dbm"]) == (10.0, 4.5, -14.0)
    # S21 misses by 6.5 dB at slow_hot, IIP3 by 5.5 dB at slow_cold
    assert worst["corner"] == "slow_hot"


@pytest.mark.parametrize("order", [("tt", "fast_hot"), ("fast_hot", "tt")])
def test_worst_corner_is_the_one_of_the_least_margin_in_either_order(order):
    found = {"tt": corner_figures(17.0, 2.0, -9.9), "fast_hot": corner_figures(17.0, 2.0, -10.1)}
    assert profiles.worst_figures({corner: found[corner] for corner in order})["corner"] == "fast_hot"


def test_worst_figures_of_no_corner_raise():
    with pytest.raises(profiles.ProfileError, match="no corner"):
        profiles.worst_figures({})

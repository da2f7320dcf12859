import math
import shutil

import pytest

from cestune import corners
from cestune.netlist import tank_check
from cestune.sizing import characterise, request, tank_model, tank_spiral, tanks, varactor

FIXED_PF = 0.35
LOAD_OHM = 2000.0


@pytest.fixture(scope="module")
def demand():
    return request.read(None)


@pytest.fixture(scope="module")
def tank(demand):
    return tanks.design_tank("tank_one", FIXED_PF, LOAD_OHM, demand)


def synthetic(resonances):
    return {"name": "tank_test", "f0_ghz_per_code": resonances}


LINEAR = [round(2.5 - 0.02 * k, 6) for k in range(32)]


# bank

def test_bit_weights_add_up(tank, demand):
    frequency = 2.165e9
    base = tank_model.bank_capacitance_pf(tank, demand, 0, frequency)
    steps = [tank_model.bank_capacitance_pf(tank, demand, 1 << bit, frequency) - base for bit in range(tank_model.BITS)]
    full = tank_model.bank_capacitance_pf(tank, demand, tank_model.CODES - 1, frequency) - base
    assert sum(steps) == pytest.approx(full, rel=0.005)
    for bit in range(1, tank_model.BITS):
        assert steps[bit] / steps[0] == pytest.approx(2 ** bit, rel=0.02)


def test_higher_codes_tune_lower(tank):
    resonances = tank["f0_ghz_per_code"]
    assert all(a > b for a, b in zip(resonances, resonances[1:]))


def test_impedance_is_real_at_the_resonance(tank):
    profile = tank["profiles"][0]
    impedance = tank_model.loaded_impedance(tank, profile["code"], profile["f0_ghz"])
    assert abs(impedance.imag) < 0.01 * impedance.real
    assert impedance.real == pytest.approx(profile["rp_ohm"], rel=0.005)


def test_own_impedance_leaves_out_the_fixed_capacitance_and_the_load(tank):
    frequency = 2.1
    own = 1 / tank_model.tank_impedance(tank, 7, frequency)
    external = 1j * 2 * math.pi * frequency * 1e9 * FIXED_PF * 1e-12 + 1 / LOAD_OHM
    assert own + external == pytest.approx(1 / tank_model.loaded_impedance(tank, 7, frequency), rel=1e-9)


@pytest.mark.parametrize("corner", corners.names())
@pytest.mark.parametrize("code", [0, 11, tank_model.CODES - 1])
def test_resonance_agrees_with_ngspice(tank, demand, tmp_path, corner, code):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    predicted = tank_model.resonance_hz(tank, demand, code, corner) / 1e9
    simulated = tank_check.spice_resonance_ghz(tank, demand, code, tmp_path, corner)
    assert predicted == pytest.approx(simulated, rel=0.03)


def test_decoupling_caps_act_in_series_with_the_bits(tank, demand):
    frequency = 2.165e9
    curve = tank_model.unit_curve(tank, "tt")
    high = curve.at(tank_model.plateau_vgb(tank, demand, "tt")[1])[0] * 1e-3
    expected = 0.0
    for bit in tank["bits"]:
        chain = [bit["coupling"]["c_pf"] * bit["coupling"]["count"], bit["devices"] * high,
                 bit["decoupling"]["c_pf"] * bit["decoupling"]["count"]]
        expected += 1 / sum(1 / c_pf for c_pf in chain)
    low = curve.at(tank_model.plateau_vgb(tank, demand, "tt")[0])[0] * 1e-3
    for bit in tank["bits"]:
        chain = [bit["coupling"]["c_pf"] * bit["coupling"]["count"], bit["devices"] * low,
                 bit["decoupling"]["c_pf"] * bit["decoupling"]["count"]]
        expected -= 1 / sum(1 / c_pf for c_pf in chain)
    found = (tank_model.bank_capacitance_pf(tank, demand, tank_model.CODES - 1, frequency)
             - tank_model.bank_capacitance_pf(tank, demand, 0, frequency))
    assert found == pytest.approx(expected, rel=0.02)


def test_a_reversed_bit_order_would_fail_the_ngspice_comparison(tank, demand, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    # reverse the code ports of the subcircuit
    lines = tank_check.render(tank).splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(".subckt"))
    ports = lines[index].split()
    assert ports[-tank_model.BITS:] == [f"code[{bit}]" for bit in reversed(range(tank_model.BITS))]
    ports[-tank_model.BITS:] = reversed(ports[-tank_model.BITS:])
    lines[index] = " ".join(ports)

    # 11 is 01011, so the reversed bus reads 11010 (26)
    characterise.prepare(tmp_path)
    deck = tank_check.spice_deck(tank, demand, 11, subcircuit="\n".join(lines))
    found = characterise.values(characterise.run_deck(tmp_path, "reversed_code11", deck))
    assert "f0_ghz" in found
    predicted = tank_model.resonance_hz(tank, demand, 11) / 1e9
    assert predicted != pytest.approx(found["f0_ghz"], rel=0.03)


# design

def test_range_covers_the_tuning_band_with_margin_at_tt(tank, demand):
    low, high = tank_model.tuning_range(demand)
    tt_low, tt_high = tank["range_ghz"]["tt"]
    assert tt_low <= low * (1 - tanks.RANGE_MARGIN)
    assert tt_high >= high * (1 + tanks.RANGE_MARGIN)


def test_every_corner_reaches_every_profile_centre(tank, demand):
    centres = [profile.centre_ghz for profile in demand.profiles]
    for low, high in tank["range_ghz"].values():
        assert low < min(centres) and high > max(centres)


def test_profile_codes_land_within_half_a_step(tank):
    for profile in tank["profiles"]:
        assert abs(profile["f0_ghz"] - profile["centre_ghz"]) <= tank["step_mhz"]["largest"] / 2e3


def test_oxide_stays_below_the_limit_at_every_corner(tank):
    value, _ = tanks.check_terminals(tank["terminal_max_v"])
    assert value <= tanks.TERMINAL_LIMIT_V
    assert tank["plateaus"]["vgb_code0_v"] == pytest.approx(tanks.DIVIDER_NODE_V, abs=0.005)


def test_spiral_is_drawable(tank):
    assert tank_spiral.check_spiral(tank["spiral"]) is tank["spiral"]


def test_coupling_caps_are_ten_times_the_varactors(tank):
    for bit in tank["bits"]:
        total = bit["coupling"]["c_pf"] * bit["coupling"]["count"]
        assert total >= tanks.COUPLING_RATIO * bit["devices"] * tank["unit"]["c_on_max_pf"]
        assert bit["coupling"]["c_pf"] <= tanks.COUPLING_LARGEST_PF + 0.01


def test_decoupling_caps_are_ten_times_the_varactors_and_fed_from_the_code_line(tank):
    for bit in tank["bits"]:
        total = bit["decoupling"]["c_pf"] * bit["decoupling"]["count"]
        assert total >= tanks.COUPLING_RATIO * bit["devices"] * tank["unit"]["c_on_max_pf"]
        assert bit["decoupling"]["c_pf"] <= tanks.COUPLING_LARGEST_PF
        assert 10e3 <= bit["feed"]["ohm"] <= 50e3


def test_shunt_sets_the_tank_resistance(demand):
    target = 150.0
    tank = tanks.design_tank("tank_one", FIXED_PF, LOAD_OHM, demand, target_ohm=target)
    middle = tank["profiles"][1]
    assert tank["shunt"] is not None
    assert middle["rp_ohm"] == pytest.approx(target, rel=0.03)


def test_shunt_is_left_out_when_the_tank_is_already_below_the_target(demand):
    tank = tanks.design_tank("tank_one", FIXED_PF, LOAD_OHM, demand, target_ohm=1e6)
    assert tank["shunt"] is None


@pytest.mark.parametrize("fixed, load", [(-0.1, None), (math.nan, None), ("0.3", None), (True, None), (0.3, 0.0),
                                         (0.3, -5.0), (0.3, math.nan), (0.3, True)])
def test_garbled_design_input_raises(demand, fixed, load):
    with pytest.raises(tank_model.TankError):
        tanks.design_tank("tank_one", fixed, load, demand)


def test_a_tank_that_cannot_tune_the_band_raises(demand):
    with pytest.raises(tank_model.TankError, match="no varactor unit and spiral"):
        tanks.design_tank("tank_one", 20.0, None, demand)


def test_missing_varactor_table_raises(demand, tmp_path, monkeypatch):
    monkeypatch.setattr(varactor, "TABLE", tmp_path / "varactor.csv")
    monkeypatch.setattr(varactor.read_table, "__defaults__", (tmp_path / "varactor.csv",))
    tank_model.varactor_table.cache_clear()
    try:
        with pytest.raises(FileNotFoundError):
            tanks.design_tank("tank_one", FIXED_PF, None, demand)
    finally:
        monkeypatch.undo()
        tank_model.varactor_table.cache_clear()


# tank_code

@pytest.mark.parametrize("frequency, code", [(2.2915, 10), (2.2885, 11), (2.5, 0), (1.88, 31)])
def test_tank_code_picks_the_nearest(frequency, code):
    assert tanks.tank_code(synthetic(LINEAR), frequency) == code


@pytest.mark.parametrize("frequency", [2.5101, 1.8699])
def test_tank_code_refuses_just_past_half_a_step_outside(frequency):
    with pytest.raises(tank_model.TankError, match="outside the tuning range"):
        tanks.tank_code(synthetic(LINEAR), frequency)


@pytest.mark.parametrize("frequency, code", [(2.5099, 0), (1.8701, 31)])
def test_tank_code_accepts_just_inside_half_a_step(frequency, code):
    assert tanks.tank_code(synthetic(LINEAR), frequency) == code


@pytest.mark.parametrize("entry, frequency", [({}, 2.0), (synthetic(LINEAR[:31]), 2.0), (synthetic(LINEAR), math.nan),
                                              (synthetic(LINEAR), "2.0"), (synthetic(LINEAR), True)])
def test_tank_code_garbled_input_raises(entry, frequency):
    with pytest.raises(tank_model.TankError):
        tanks.tank_code(entry, frequency)


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "3", None])
def test_code_outside_the_bank_raises(tank, code):
    with pytest.raises(tank_model.TankError, match="not a whole number from 0 to 31"):
        tank_model.tank_impedance(tank, code, 2.0)


@pytest.mark.parametrize("code", [0, 31])
def test_end_codes_are_accepted(code):
    assert tank_model.check_code(code) == code


# checks

def test_oxide_voltage_just_below_the_limit_passes():
    assert tanks.check_terminals({"tt": 1.319, "fast_hot": 1.0}) == (1.319, "tt")


@pytest.mark.parametrize("values", [{"tt": 1.321, "fast_hot": 1.0}, {"tt": 1.0, "fast_hot": 1.321}])
def test_oxide_voltage_just_above_the_limit_fails(values):
    with pytest.raises(tank_model.TankError, match="1.321 V"):
        tanks.check_terminals(values)


def test_oxide_check_names_the_worst_of_two():
    with pytest.raises(tank_model.TankError, match="1.400 V at fast_hot"):
        tanks.check_terminals({"tt": 1.35, "fast_hot": 1.4})
    with pytest.raises(tank_model.TankError, match="1.400 V at tt"):
        tanks.check_terminals({"tt": 1.4, "fast_hot": 1.35})


@pytest.mark.parametrize("values", [{}, None, {"tt": math.nan}, {"tt": "1.0"}, {"tt": True}])
def test_oxide_check_garbled_input_raises(values):
    with pytest.raises(tank_model.TankError):
        tanks.check_terminals(values)


def spiral(w, s, d, turns=3):
    return {"w_um": w, "s_um": s, "d_um": d, "turns": turns}


@pytest.mark.parametrize("entry", [spiral(30.0, 5.0, 180.0, 2), spiral(5.0, 2.1, 150.0), spiral(10.0, 5.0, 150.0),
                                   spiral(8.0, 2.1, 60.0, 2)])
def test_drawable_spirals_pass(entry):
    assert tank_spiral.check_spiral(entry) is entry


@pytest.mark.parametrize("entry, message", [
    (spiral(30.01, 5.0, 150.0, 2), "outside 2 to 30"),
    (spiral(1.99, 2.1, 150.0), "outside 2 to 30"),
    (spiral(5.01, 4.99, 150.0), "need 5 um of space"),
    (spiral(10.0, 5.0, 10.0), "least diameter"),
])
def test_undrawable_spirals_fail(entry, message):
    with pytest.raises(tank_model.TankError, match=message):
        tank_spiral.check_spiral(entry)


def test_marker_just_below_and_above_the_limit():
    # outer diameter d + 2 turns w + 2 (turns - 1) s, and the marker 10 um beyond it on each side
    limit_d = tank_spiral.MARKER_LIMIT_UM - 2 * tank_spiral.MARKER_MARGIN_UM - (2 * 3 * 10.0 + 2 * 2 * 5.0)
    assert tank_spiral.check_spiral(spiral(10.0, 5.0, limit_d - 0.01))
    with pytest.raises(tank_model.TankError, match="marker"):
        tank_spiral.check_spiral(spiral(10.0, 5.0, limit_d + 0.01))


def test_wide_line_rule_applies_only_above_its_run():
    # w 8 um with 2 turns at s 2.1 um: a side of 50 um needs an outer diameter of 50 / tan(22.5 deg)
    outer = 50.0 / (math.sqrt(2) - 1)
    d_short = outer - 2 * 2 * 8.0 - 2 * 2.1 - 0.05
    assert tank_spiral.check_spiral(spiral(8.0, 2.1, d_short, 2))
    with pytest.raises(tank_model.TankError, match="need 5 um"):
        tank_spiral.check_spiral(spiral(8.0, 2.1, d_short + 0.1, 2))


@pytest.mark.parametrize("supply", [None, {}, {"vcc_v": 1.5, "vcc_tolerance": 0.1, "vbias_v": "high",
                                            "vbias_tolerance": 0.1}])
def test_tank_without_its_supply_figures_raises(tank, supply):
    with pytest.raises(tank_model.TankError, match="supply figures"):
        tank_model.tank_impedance(dict(tank, supply=supply), 3, 2.0)


# coverage

def ranges_with(tt=(1.80, 2.54), corner=(1.85, 2.50)):
    return {"tt": list(tt), "fast_hot": list(corner)}


def test_coverage_of_a_wide_bank_has_no_misses(demand):
    assert tanks.coverage_misses(ranges_with(), 0.040, demand) == []


@pytest.mark.parametrize("ranges, message", [
    (ranges_with(tt=(1.85 * 0.98 + 0.0005, 2.54)), "code 31 at tt"),
    (ranges_with(tt=(1.80, 2.4835 * 1.02 - 0.0005)), "code 0 at tt"),
    (ranges_with(corner=(1.92 - 0.0118, 2.50)), "code 31 at fast_hot"),
    (ranges_with(corner=(1.85, 2.44175 + 0.0118)), "code 0 at fast_hot"),
])
def test_coverage_just_short_of_each_limit_misses(demand, ranges, message):
    misses = tanks.coverage_misses(ranges, 0.040, demand)
    assert len(misses) == 1 and misses[0].startswith(message)


@pytest.mark.parametrize("ranges", [
    ranges_with(tt=(1.85 * 0.98 - 0.0005, 2.54)),
    ranges_with(tt=(1.80, 2.4835 * 1.02 + 0.0005)),
    ranges_with(corner=(1.92 - 0.0125, 2.4835 + 0.0125)),
])
def test_coverage_just_inside_each_limit_passes(demand, ranges):
    assert tanks.coverage_misses(ranges, 0.040, demand) == []


@pytest.mark.parametrize("step, misses", [(0.6 * 0.0835 - 0.0001, 0), (0.6 * 0.0835 + 0.0001, 1)])
def test_largest_step_either_side_of_its_share(demand, step, misses):
    assert len(tanks.coverage_misses(ranges_with(), step, demand)) == misses


# spiral search

def test_spiral_search_hits_the_inductance_and_stays_drawable():
    entry = tank_spiral.spiral_for(3.0, 2.165e9)
    assert entry["l_nh"] == pytest.approx(3.0, rel=0.005)
    assert tank_spiral.check_spiral(entry) is entry
    assert entry["s_um"] >= 5.0 or entry["w_um"] <= 5.0


@pytest.mark.parametrize("inductance", [0.01, 100.0])
def test_spiral_search_refuses_what_no_geometry_draws(inductance):
    with pytest.raises(tank_model.TankError, match="no drawable spiral"):
        tank_spiral.spiral_for(inductance, 2.165e9)

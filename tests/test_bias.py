import math

import pytest

from cestune.sizing import bias, request

STAGE_ONE_MA = [3.0, 2.8, 2.3, 2.6]
STAGE_TWO_MA = [3.2, 2.5, 1.5, 2.8]
FEED_ONE = {"feed_ohm": 3000.0, "feed_ref_ohm": 48000.0, "emitter_ohm": 0.8, "emitter_ref_ohm": 0.0}
FEED_TWO = {"feed_ohm": 3000.0, "feed_ref_ohm": 48000.0, "emitter_ohm": 10.0, "emitter_ref_ohm": 160.0}


@pytest.fixture(scope="module")
def design():
    return bias.design_bias(request.read(None), STAGE_ONE_MA, STAGE_TWO_MA, 16, 16, FEED_ONE, FEED_TWO)


def test_ratios_are_whole_numbers_of_equal_devices(design):
    assert design["input"]["pmos_diode"]["m"] == design["input"]["pmos_copy"]["m"]
    for stage in ("stage_one", "stage_two"):
        entry = design[stage]
        assert entry["bits"] == [entry["unit_fingers"] * 2 ** bit for bit in range(4)]
        assert entry["pmos_output"]["m"] == entry["turn_around_ratio"] * entry["pmos_diode"]["m"]
        assert entry["pmos_output"]["w_um"] == entry["pmos_diode"]["w_um"]
        assert entry["pmos_output"]["l_um"] == entry["pmos_diode"]["l_um"]
        assert entry["unit_ua"] == pytest.approx(10.0 / design["input"]["nmos_diode"]["m"] * entry["unit_fingers"])


@pytest.mark.parametrize("stage", ["one", "two"])
@pytest.mark.parametrize("code", [0, 1, 7, 15])
def test_code_law(design, stage, code):
    entry = design[f"stage_{stage}"]
    node_v, diode_ua = bias.diode_node(entry, code * entry["unit_ua"], 1.5)
    bleed_ua = node_v / entry["bleed"]["ohm"] * 1e6
    assert diode_ua == pytest.approx(code * entry["unit_ua"] + bleed_ua, rel=1e-7)
    assert bias.reference_ma(design, code, stage) == pytest.approx(entry["turn_around_ratio"] * diode_ua * 1e-3,
                                                                   rel=1e-9)
    assert entry["law"]["reference_ma"][code] == pytest.approx(bias.reference_ma(design, code, stage), abs=1e-6)


@pytest.mark.parametrize("stage", ["one", "two"])
def test_law_rises_by_close_to_one_step_a_code(design, stage):
    entry = design[f"stage_{stage}"]
    references = entry["law"]["reference_ma"]
    step = entry["turn_around_ratio"] * entry["unit_ua"] * 1e-3
    for low, high in zip(references, references[1:]):
        assert 0.95 * step < high - low < step
    stages = entry["law"]["stage_ma"]
    assert stages[0] is None and all(low < high for low, high in zip(stages[1:], stages[2:]))


@pytest.mark.parametrize("code", [-1, 16, 1.5, True, "3"])
def test_code_outside_the_dac_raises(design, code):
    with pytest.raises(bias.BiasError, match="code"):
        bias.reference_ma(design, code)


def test_nearest_code_both_sides_of_the_midpoint(design):
    one = design["stage_one"]["law"]["stage_ma"]
    two = design["stage_two"]["law"]["stage_ma"]
    middle = (two[6] + two[7]) / 2
    assert bias.codes(design, one[12], middle * 1.001)[:2] == (12, 7)
    assert bias.codes(design, one[12], middle * 0.999)[:2] == (12, 6)
    middle = (one[9] + one[10]) / 2
    assert bias.codes(design, middle * 0.999, two[14])[:2] == (9, 14)
    assert bias.codes(design, middle * 1.001, two[14])[:2] == (10, 14)


def test_codes_give_the_law_and_the_error(design):
    nf_code, gain_code, figures = bias.codes(design, 3.0, 1.5)
    one = design["stage_one"]["law"]["stage_ma"][nf_code]
    two = design["stage_two"]["law"]["stage_ma"][gain_code]
    assert figures["stage_one_ma"] == pytest.approx(one, abs=1e-5)
    assert figures["gain_error_pct"] == pytest.approx((two - 1.5) / 1.5 * 100, abs=1e-3)
    assert abs(figures["nf_error_pct"]) < 5 and abs(figures["gain_error_pct"]) < 8


def test_every_profile_has_a_code_of_its_own_current(design):
    for one, two in zip(STAGE_ONE_MA, STAGE_TWO_MA):
        nf_code, gain_code, figures = bias.codes(design, one, two)
        assert 1 <= nf_code <= 15 and 1 <= gain_code <= 15
        assert abs(figures["nf_error_pct"]) < 5 and abs(figures["gain_error_pct"]) < 10
    assert bias.codes(design, max(STAGE_ONE_MA), max(STAGE_TWO_MA))[0] >= 12


def test_mirror_without_resistors_is_the_closed_form():
    mirror = {"ratio": 16, "feed_ohm": 0.0, "feed_ref_ohm": 0.0}
    beta = 250.0
    expected = 16 * 0.2 / (1 + 17 / beta)
    assert bias.npn_mirror(0.2, beta, mirror) == pytest.approx(expected, rel=1e-9)


def test_matched_feed_keeps_the_ratio_and_an_unmatched_one_does_not():
    matched = {"ratio": 16, "feed_ohm": 3000.0, "feed_ref_ohm": 48000.0}
    unmatched = {"ratio": 16, "feed_ohm": 3000.0, "feed_ref_ohm": 0.0}
    ideal = 16 * 0.2 / (1 + 17 / 250.0)
    assert bias.npn_mirror(0.2, 250.0, matched) == pytest.approx(ideal, rel=1e-9)
    assert bias.npn_mirror(0.2, 250.0, unmatched) < 0.8 * ideal


@pytest.mark.parametrize("beta, current", [(0.0, 0.2), (-5.0, 0.2), (250.0, 0.0)])
def test_mirror_refuses_bad_figures(beta, current):
    with pytest.raises(bias.BiasError):
        bias.npn_mirror(current, beta, {"ratio": 16, "feed_ohm": 0.0, "feed_ref_ohm": 0.0})


def test_base_currents_lower_the_stage_current_at_low_beta(design):
    matched = {"ratio": 16, "feed_ohm": 3000.0, "feed_ref_ohm": 48000.0}
    low = bias.stage_current(design, 15, 250.0, mirror=matched)
    high = bias.stage_current(design, 15, 800.0, mirror=matched)
    assert low < high
    assert low / high == pytest.approx((1 + 17 / 800.0) / (1 + 17 / 250.0), rel=1e-9)


def test_emitter_resistance_of_the_rf_device_lowers_its_current():
    plain = {"ratio": 16, "feed_ohm": 3000.0, "feed_ref_ohm": 48000.0}
    degenerated = dict(plain, emitter_ohm=0.8)
    balanced = dict(plain, emitter_ohm=10.0, emitter_ref_ohm=160.0)
    assert bias.npn_mirror(0.2, 250.0, degenerated) < 0.98 * bias.npn_mirror(0.2, 250.0, plain)
    assert bias.npn_mirror(0.2, 250.0, balanced) == pytest.approx(bias.npn_mirror(0.2, 250.0, plain), rel=1e-9)


@pytest.mark.parametrize("stage", ["one", "two"])
def test_bleed_holds_the_diode_node_below_the_limit(design, stage):
    node_v = bias.check_code_zero(design, stage)
    assert node_v < 1.32
    assert design[f"stage_{stage}"]["code_zero_node_v"] == pytest.approx(node_v, abs=1e-4)


def test_bleed_check_fails_just_past_the_limit(design):
    node_v = bias.check_code_zero(design, "one")
    bias.check_code_zero(design, "one", limit_v=node_v + 1e-4)
    with pytest.raises(bias.BiasError, match="stage one reaches"):
        bias.check_code_zero(design, "one", limit_v=node_v - 1e-4)


def test_a_longer_bleed_lets_the_node_rise(design):
    entry = dict(design["stage_one"])
    node_v, _ = bias.diode_node(entry, 0.0, 1.65, "fast_hot")
    entry["bleed"] = dict(entry["bleed"], l_um=entry["bleed"]["l_um"] * 2)
    higher_v, _ = bias.diode_node(entry, 0.0, 1.65, "fast_hot")
    assert node_v < higher_v < 1.65


def test_pmos_figures_are_monotonic_and_bounded():
    for corner in bias.pmos_figures():
        values = [bias.pmos_vsg(current, corner) for current in (0.1, 0.3, 1.0, 5.0, 20.0)]
        assert values == sorted(values)
        assert bias.pmos_current_ua(bias.pmos_vsg(4.0, corner), corner) == pytest.approx(4.0, rel=1e-6)
    with pytest.raises(bias.BiasError, match="above the PMOS figures"):
        bias.pmos_vsg(20.01, "tt")
    with pytest.raises(bias.BiasError, match="no VSG"):
        bias.pmos_vsg(0.0, "tt")
    with pytest.raises(bias.BiasError, match="nokit"):
        bias.pmos_vsg(1.0, "nokit")


def test_bias_chain_draws_the_diode_currents_from_vcc(design):
    chain = bias.rail_ma(design, 15, 15)
    expected = sum(bias.diode_node(design[f"stage_{stage}"], 15 * design[f"stage_{stage}"]["unit_ua"], 1.5)[1]
                   for stage in ("one", "two")) * 1e-3
    assert chain == pytest.approx(expected, rel=1e-9)
    assert bias.rail_ma(design, 0, 0) < chain


@pytest.mark.parametrize("one, two, ratio, message", [
    ([], STAGE_TWO_MA, 16, "stage one currents"),
    ([3.0, -1.0], STAGE_TWO_MA, 16, "stage one currents"),
    (STAGE_ONE_MA, [3.2, math.nan], 16, "stage two currents"),
    (STAGE_ONE_MA, STAGE_TWO_MA, 16.0, "not a whole number"),
    (STAGE_ONE_MA, STAGE_TWO_MA, 0, "not a whole number"),
])
def test_design_refuses_bad_inputs(one, two, ratio, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.design_bias(request.read(None), one, two, ratio, 16)


def test_design_takes_currents_by_profile_name():
    names = ["pcs1900", "wcdma", "bluetooth", "wlan"]
    by_name = bias.design_bias(request.read(None), dict(zip(names, STAGE_ONE_MA)), dict(zip(names, STAGE_TWO_MA)),
                               16, 16, FEED_ONE, FEED_TWO)
    in_order = bias.design_bias(request.read(None), STAGE_ONE_MA, STAGE_TWO_MA, 16, 16, FEED_ONE, FEED_TWO)
    assert by_name == in_order


def test_unreachable_currents_raise():
    with pytest.raises(bias.BiasError, match="no whole-number"):
        bias.design_bias(request.read(None), [300.0], [3.2], 16, 16)


# the PMOS table

@pytest.mark.parametrize("old, new, message", [
    ("tt,27,1,0.4842", "tt,27,1,0.3", "do not rise"),
    ("tt,27,1,0.4842", "tt,27,1,garbled", "line 4"),
    ("tt,27,1,0.4842", "tt,27,1,-0.4842", "positive"),
    ("slow_hot,125,0.3,", "slow_hott,125,0.3,", "unknown corner 'slow_hott'"),
    ("slow_cold,-40,0.3,", "slow_cold,-45,0.3,", "slow_cold was run at -45 C"),
    ("corner,temp_c,current_ua,vsg_v", "corner,temp_c,current_ua,vgs_v", "columns"),
    ("# generated by", "# written by", "generator line"),
])
def test_a_garbled_pmos_table_raises(tmp_path, old, new, message):
    path = tmp_path / "pmos_vsg.csv"
    text = bias.PMOS_TABLE.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bias.BiasError, match=message):
        bias.pmos_figures(path)


def test_a_pmos_table_without_a_corner_raises(tmp_path):
    path = tmp_path / "pmos_vsg.csv"
    lines = bias.PMOS_TABLE.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("fast_hot,")))
    with pytest.raises(bias.BiasError, match="0 PMOS figures at fast_hot"):
        bias.pmos_figures(path)


def test_a_missing_pmos_table_names_its_generator(tmp_path):
    with pytest.raises(bias.BiasError, match="bias_check characterise"):
        bias.pmos_figures(tmp_path / "pmos_vsg.csv")

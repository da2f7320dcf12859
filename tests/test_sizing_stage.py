import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

from cestune import sizing
from cestune.sizing import hbt, input_stage, passives, request

CASES = pathlib.Path(__file__).parent / "cases"


def figures(q1_tt, q2_tt, q1_fast=0.9, q2_fast=0.75):
    return {"tt": {"vcc_v": 1.5, "vce_q1_v": q1_tt, "vce_q2_v": q2_tt},
            "fast_hot": {"vcc_v": 1.65, "vce_q1_v": q1_fast, "vce_q2_v": q2_fast}}


# vce check

def test_vce_just_above_the_floor_passes():
    assert input_stage.check_vce(figures(0.401, 0.8)) == (0.401, 0.9)


@pytest.mark.parametrize("values", [figures(0.399, 0.8), figures(0.8, 0.399), figures(0.8, 0.8, 0.399, 0.8)])
def test_vce_just_below_the_floor_fails(values):
    with pytest.raises(input_stage.SizingError, match="below 0.4 V"):
        input_stage.check_vce(values)


def test_vce_just_below_the_ceiling_passes():
    assert input_stage.check_vce(figures(0.5, 1.599))[1] == 1.599


@pytest.mark.parametrize("values", [figures(0.5, 1.601), figures(1.601, 0.5)])
def test_vce_just_above_the_ceiling_fails(values):
    with pytest.raises(input_stage.SizingError, match="above 1.6 V"):
        input_stage.check_vce(values)


def test_vce_names_the_worst_of_two_failures():
    with pytest.raises(input_stage.SizingError, match="vce_q2_v at tt is 0.350"):
        input_stage.check_vce(figures(0.39, 0.35))
    with pytest.raises(input_stage.SizingError, match="vce_q1_v at tt is 0.350"):
        input_stage.check_vce(figures(0.35, 0.39))


@pytest.mark.parametrize("values", [{}, {"tt": {"vce_q1_v": None}}, {"tt": {"vce_q1_v": math.nan}},
                                    {"tt": {"vce_q1_v": "0.5"}}])
def test_vce_garbled_input_raises(values):
    with pytest.raises(input_stage.SizingError):
        input_stage.check_vce(values)


def test_divider_keeps_q1_at_the_floor_at_slow_cold():
    demand = request.read(None)
    spiral = input_stage.Spiral(8.0, 2.1, 2)
    top, bottom = input_stage.divider(demand, spiral, 90.0, hbt.read_table())
    vce = input_stage.cascode_vce(demand, top, bottom, spiral, 90.0, hbt.read_table())
    assert vce["slow_cold"]["vce_q1_v"] == pytest.approx(input_stage.VCE_MIN_V + input_stage.VCE_MARGIN_V, abs=2e-3)
    assert demand.vcc_v / (top + bottom) * 1e3 == pytest.approx(input_stage.DIVIDER_CURRENT_MA, rel=1e-6)


def test_divider_refuses_a_supply_too_low(tmp_path):
    # the reader refuses 1.3 V up front, so the request is changed after reading
    low = dataclasses.replace(request.read(None), vcc_v=1.3)
    with pytest.raises(input_stage.SizingError, match="cannot keep VCE of Q1"):
        input_stage.divider(low, input_stage.Spiral(8.0, 2.1, 2), 90.0, hbt.read_table())


@pytest.mark.parametrize("margin_ma, accepted", [(0.01, True), (-0.01, False)])
def test_rail_budget_either_side(tmp_path, margin_ma, accepted):
    demand = request.read(None)
    rail_ma = input_stage.size(demand)["rf_rail_ma"]
    path = tmp_path / "request.toml"
    path.write_text(request.DEFAULT.read_text().replace("rf_rail_budget_ma = 8.0",
                                                        f"rf_rail_budget_ma = {rail_ma + margin_ma:.4f}"))
    if accepted:
        assert input_stage.size(request.read(path))["rf_rail_ma"] == pytest.approx(rail_ma)
    else:
        with pytest.raises(input_stage.SizingError, match="over the"):
            input_stage.size(request.read(path))


@pytest.mark.parametrize("width", input_stage.SPIRAL_WIDTHS_UM)
def test_spiral_bound_covers_the_generator(width):
    from cestune.layout import spiral as spiral_layout
    bound = input_stage.Spiral(width, 2.1, 2).minimum_d_um()
    assert bound >= spiral_layout.minimum_diameter(width, 2.1, 2)
    # the kit's inductor2 PCell takes 75.31 um at w 8 um, s 2.1 um and two turns
    if width == 8.0:
        assert bound == pytest.approx(75.31)


def test_spiral_bound_refuses_other_turn_counts():
    with pytest.raises(input_stage.SizingError, match="two turns"):
        input_stage.Spiral(8.0, 2.1, 3).minimum_d_um()


# passives

@pytest.mark.parametrize("c_pf", [0.5, 0.9, 4.3])
def test_cmim_is_square_on_grid(c_pf):
    drawn = passives.cmim(c_pf)
    assert drawn["w_um"] == drawn["l_um"]
    assert round(drawn["w_um"] / 0.005, 6) == round(drawn["w_um"] / 0.005)
    assert drawn["c_pf"] == pytest.approx(c_pf, rel=0.005)


def test_cmim_against_hand_value():
    # 20 um square: 1.5 fF/um2 * 400 um2 + 0.04 fF/um * 80 um = 603.2 fF
    assert passives.cmim_capacitance(20.0, 20.0) == pytest.approx(603.2e-15)


@pytest.mark.parametrize("ohm, w_um", [(3000.0, 0.5), (48000.0, 0.5), (600.0, 1.0), (14400.0, 1.0)])
def test_rppd_length_gives_the_value(ohm, w_um):
    drawn = passives.rppd(ohm, w_um)
    assert drawn["ohm"] == pytest.approx(ohm, rel=0.005)
    assert round(drawn["l_um"] / 0.01, 6) == round(drawn["l_um"] / 0.01)


def test_rppd_against_hand_value():
    # 260 ohm/sq * 10 um / 1.012 um + 2 * 35 ohm um / 1 um = 2569.2 + 70 = 2639.2 ohm
    assert passives.rppd_resistance(1.0, 10.0) == pytest.approx(2639.17, rel=1e-4)


def test_rppd_just_below_minimum_width_raises():
    with pytest.raises(ValueError, match="below 0.5 um"):
        passives.rppd(3000.0, 0.499)


def test_rppd_below_its_head_resistance_raises():
    with pytest.raises(ValueError, match="head resistance"):
        passives.rppd(139.0, 0.5)


def test_cmim_at_the_largest_single_device():
    assert passives.cmim(8.0)["c_pf"] == pytest.approx(8.0, rel=0.005)


@pytest.mark.parametrize("c_pf", [0.0, -1.0, 8.001])
def test_cmim_refuses_what_one_device_cannot_hold(c_pf):
    with pytest.raises(ValueError):
        passives.cmim(c_pf)


# npn13G2 table and fit

def test_hybrid_pi_fit_recovers_known_values():
    omega = 2 * math.pi * hbt.FREQUENCY_HZ
    gm, gpi, cpi, cmu, rb, re = 0.03, 4e-5, 20e-15, 8e-15, 30.0, 7.0
    ypi = gpi + 1j * omega * cpi
    denominator = 1 + rb * ypi + re * (ypi + gm)
    y12 = -1j * omega * cmu
    y11 = ypi / denominator - y12
    y21 = gm / denominator + y12
    fitted = hbt.fit_hybrid_pi(y11, y21, y12, gm)
    assert fitted == pytest.approx((rb, re, gpi, cpi, cmu), rel=1e-6)


def test_operating_scales_with_instances():
    table = hbt.read_table()
    one = hbt.operating(hbt.Device(1, 4), 0.75, "tt", table)
    four = hbt.operating(hbt.Device(4, 4), 3.0, "tt", table)
    assert four.gm_s == pytest.approx(4 * one.gm_s)
    assert four.rb_ohm == pytest.approx(one.rb_ohm / 4)
    assert four.vbe_v == pytest.approx(one.vbe_v)


def test_operating_outside_the_table_raises():
    with pytest.raises(ValueError, match="outside the table"):
        hbt.operating(hbt.Device(1, 1), 5.0, "tt")


def test_operating_at_an_unknown_corner_raises():
    with pytest.raises(KeyError, match="nokit"):
        hbt.operating(hbt.Device(1, 1), 0.1, "nokit")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "npn13g2.csv"
    lines = hbt.TABLE.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="line"):
        hbt.read_table(path)


def test_table_without_its_generator_line_raises(tmp_path):
    path = tmp_path / "npn13g2.csv"
    path.write_text("\n".join(hbt.TABLE.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="generator line"):
        hbt.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        hbt.read_table(tmp_path / "absent.csv")


# sizing.json

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    sizing.run(build, None, whole=False)
    return build


def keys_of(value, prefix=""):
    if isinstance(value, dict):
        found = set()
        for key, inner in value.items():
            found |= {f"{prefix}{key}"} | keys_of(inner, f"{prefix}{key}.")
        return found
    return set()


def test_sizing_holds_every_key_of_the_example(written):
    example = json.loads((CASES / "sizing_input_example.json").read_text())["input"]
    produced = json.loads((written / "sizing" / "sizing.json").read_text())["input"]
    assert keys_of(example) <= keys_of(produced)
    for key in keys_of(example):
        node_example, node_produced = example, produced
        for part in key.split("."):
            node_example, node_produced = node_example[part], node_produced[part]
        assert type(node_example) is type(node_produced) or {type(node_example), type(node_produced)} <= {int, float}


def test_sizing_prediction(written):
    produced = json.loads((written / "sizing" / "sizing.json").read_text())["input"]
    predicted = produced["predicted"]
    for key in ("rezin_ohm", "s11_db_low_edge", "s11_db_centre", "s11_db_high_edge", "f0_ghz"):
        assert isinstance(predicted[key], float)
    assert predicted["rezin_ohm"] == pytest.approx(predicted["rezin_target_ohm"], rel=1e-3)
    assert max(predicted["s11_db_low_edge"], predicted["s11_db_high_edge"]) < -8
    assert produced["mirror_ratio"] * produced["qref"]["instances"] * produced["qref"]["nx"] == \
        produced["q1"]["instances"] * produced["q1"]["nx"]
    assert produced["rb_ref"]["ohm"] == pytest.approx(produced["mirror_ratio"] * produced["rb"]["ohm"], rel=0.005)
    assert 0.5 <= produced["cex"]["c_pf"] <= 0.9
    assert 0.3 <= produced["ls"]["l_nh"] <= 0.8
    assert produced["rf_rail_ma"] <= 8.0


def test_sizing_sizes_lie_on_their_grids(written):
    produced = json.loads((written / "sizing" / "sizing.json").read_text())["input"]
    for name in ("cin", "cex", "cdec"):
        for side in ("w_um", "l_um"):
            assert abs(produced[name][side] / 0.005 - round(produced[name][side] / 0.005)) < 1e-6
    assert abs(produced["ls"]["d_um"] / 0.01 - round(produced["ls"]["d_um"] / 0.01)) < 1e-6
    spiral = input_stage.Spiral(produced["ls"]["w_um"], produced["ls"]["s_um"], produced["ls"]["turns"])
    assert produced["ls"]["d_um"] >= spiral.minimum_d_um()
    for name in ("rb", "rb_ref", "divider_top", "divider_bottom"):
        assert produced[name]["w_um"] >= 0.5


def test_bench_parameters_file(written):
    lines = (written / "sizing" / "input_bench.inc").read_text().splitlines()
    assert lines[0].startswith("* generated by cestune size")
    text = " ".join(lines)
    for name in ("lg", "lg_r", "cpad", "rtank", "ibias"):
        assert f" {name}=" in text


def test_rsil_against_hand_value():
    # 7 ohm/sq * 8 um / 4.02 um + 2 * 4.5 ohm um / 4 um = 13.930 + 2.25 = 16.180 ohm
    assert passives.rsil_resistance(4.0, 8.0) == pytest.approx(16.180, rel=1e-4)


@pytest.mark.parametrize("ohm", [16.0, 23.4, 40.0])
def test_rsil_length_gives_the_value(ohm):
    drawn = passives.rsil(ohm, 4.0)
    assert drawn["ohm"] == pytest.approx(ohm, rel=0.005)


def test_rsil_just_below_minimum_width_raises():
    with pytest.raises(ValueError, match="below 0.5 um"):
        passives.rsil(20.0, 0.499)


def test_rsil_below_its_head_resistance_raises():
    with pytest.raises(ValueError, match="head resistance"):
        passives.rsil(2.2, 4.0)

import dataclasses

import jinja2
import pytest

from cestune import spice_format
from cestune.netlist import TEMPLATES
from cestune.sizing import characterise, hbt, input_stage, kit_check, request, stage_two


@pytest.fixture(scope="module")
def sized():
    demand = request.read(None)
    table = hbt.read_table()
    design = stage_two.design(demand, table=table)
    summary = stage_two.summary(demand, design, table)
    return demand, table, design, dict(summary, vcc_v=demand.vcc_v)


@pytest.fixture(scope="module")
def points(sized, tmp_path_factory):
    _, table, design, summary = sized
    folder = tmp_path_factory.mktemp("stage_two")
    result = {}
    for current in (design.smallest_ma, design.largest_ma):
        reference = stage_two.reference_current(current, table) * 1e3
        result[current] = kit_check.stage_two_points(summary, current, reference, folder)
    return result


def test_stage_current_from_the_matched_feed(points):
    for current, corners in points.items():
        for corner, figures in corners.items():
            assert figures["ic_q4_ma"] == pytest.approx(current, rel=0.05), corner
        assert corners["tt"]["ic_q4_ma"] == pytest.approx(current, rel=0.01)


def test_vce_window_at_every_corner(points):
    for corners in points.values():
        for corner, figures in corners.items():
            for name in ("vce_q3_v", "vce_q4_v", "vce_qref2_v"):
                assert 0.4 <= figures[name] <= 1.6, f"{name} at {corner}"


def test_sizing_vce_agrees_with_the_kit(sized, points):
    _, _, _, summary = sized
    for current, corners in points.items():
        for corner, figures in corners.items():
            for name in ("vce_q3_v", "vce_q4_v"):
                assert summary["vce"][f"{current:g}_ma"][corner][name] == pytest.approx(figures[name], abs=0.01)


def test_slow_cold_holds_q3_at_the_floor_at_the_largest_current(sized):
    _, _, design, summary = sized
    vce = summary["vce"][f"{design.largest_ma:g}_ma"]["slow_cold"]["vce_q3_v"]
    assert vce == pytest.approx(input_stage.VCE_MIN_V + input_stage.VCE_MARGIN_V, abs=0.005)


def test_matched_feed_resistors(sized):
    _, _, design, summary = sized
    ratio = summary["mirror_ratio"]
    assert ratio == summary["q3"]["instances"] * summary["q3"]["nx"]
    assert summary["rb_ref"]["ohm"] == pytest.approx(ratio * summary["rb"]["ohm"], rel=0.005)
    assert summary["degeneration_ref"]["ohm"] == pytest.approx(ratio * summary["degeneration"]["r_dc_ohm"], rel=0.01)


def test_degeneration_sets_the_loop_gain_at_the_largest_current(sized):
    demand, table, design, _ = sized
    loop = stage_two.loop_gain(design, design.largest_ma, "tt", table, request=demand)
    assert loop == pytest.approx(stage_two.DEGENERATION_LOOP_GAIN, rel=0.02)


def test_emitter_spiral_is_the_widest_that_fits(sized):
    _, _, design, _ = sized
    assert design.degeneration["w_um"] == stage_two.EMITTER_SPIRAL_WIDTHS_UM[0]
    assert design.degeneration["turns"] == stage_two.EMITTER_SPIRAL_TURNS[0]


def test_loop_gain_by_hand(sized):
    # gm 2 pi f Le at 2.16675 GHz, the centre of the tuning range 1.85 to 2.4835 GHz
    demand, table, design, _ = sized
    device = hbt.operating(stage_two.Q3, design.largest_ma, "tt", table)
    expected = device.gm_s * 2 * 3.141592653589793 * 2.16675e9 * design.degeneration["l_nh"] * 1e-9
    assert stage_two.loop_gain(design, design.largest_ma, "tt", table, request=demand) == pytest.approx(expected)


@pytest.mark.parametrize("loop_gain", [0.0, -1.0, 20.0, True, "3"])
def test_loop_gain_outside_its_range_raises(sized, loop_gain):
    demand, table, _, _ = sized
    with pytest.raises(input_stage.SizingError, match="loop gain"):
        stage_two.design(demand, table=table, loop_gain=loop_gain)


def test_larger_loop_gain_draws_a_larger_spiral(sized):
    demand, table, _, _ = sized
    small = stage_two.design(demand, table=table, loop_gain=2.0).degeneration["l_nh"]
    large = stage_two.design(demand, table=table, loop_gain=4.0).degeneration["l_nh"]
    assert large == pytest.approx(2 * small, rel=0.03)


def test_emitter_resistor_would_leave_q3_below_the_floor(sized):
    # the VCE of Q3 with the spiral's DC drop is at the floor plus its margin; an rppd of 3 / gm (about 80 mV
    # more) in place of the spiral would have left it below 0.4 V at slow_cold
    demand, table, design, summary = sized
    vce = summary["vce"][f"{design.largest_ma:g}_ma"]["slow_cold"]["vce_q3_v"]
    device = hbt.operating(stage_two.Q3, design.largest_ma, "tt", table)
    drop = 3.0 / device.gm_s * design.largest_ma * 1e-3
    assert vce - drop < input_stage.VCE_MIN_V


def test_reference_current_by_hand(sized):
    _, table, _, _ = sized
    # 2 mA over 16 emitters, plus the base currents of Qref2 (1/16 of the current) and of Q3
    q3 = hbt.operating(stage_two.Q3, 2.0, "tt", table)
    qref = hbt.operating(stage_two.QREF2, 0.125, "tt", table)
    assert stage_two.reference_current(2.0, table) == pytest.approx(0.125 + (q3.ib_ua + qref.ib_ua) * 1e-3)
    assert q3.ib_ua == pytest.approx(16 * qref.ib_ua, rel=0.01)


def test_current_below_the_floor_raises(sized):
    demand, table, _, _ = sized
    with pytest.raises(input_stage.SizingError, match="1.5 mA or more"):
        stage_two.design(demand, smallest_ma=1.49, table=table)


def test_current_at_the_floor_passes(sized):
    demand, table, _, _ = sized
    assert stage_two.design(demand, smallest_ma=1.5, table=table).smallest_ma == 1.5


def test_inverted_current_range_raises(sized):
    demand, table, _, _ = sized
    with pytest.raises(input_stage.SizingError, match="not a range"):
        stage_two.design(demand, smallest_ma=3.0, largest_ma=2.0, table=table)


def test_supply_too_low_for_the_cascode_raises(sized):
    demand, table, _, _ = sized
    low = dataclasses.replace(demand, vcc_v=1.1)
    with pytest.raises(input_stage.SizingError, match="VCE of Q3"):
        stage_two.design(low, table=table)


def test_current_outside_the_table_raises(sized):
    demand, table, _, _ = sized
    with pytest.raises(ValueError, match="outside the table"):
        stage_two.design(demand, largest_ma=40.0, table=table)


def test_kit_check_with_a_missing_size_raises(sized, tmp_path):
    _, _, _, summary = sized
    damaged = {key: value for key, value in summary.items() if key != "degeneration"}
    with pytest.raises(KeyError, match="degeneration"):
        kit_check.stage_two_points(damaged, 2.0, 125.0, tmp_path, names=("tt",))


@pytest.mark.parametrize("loss_db", [3.0, 12.0, 24.0])
def test_divider_gives_its_loss_by_hand(sized, loss_db):
    _, table, design, _ = sized
    attenuation = 10 ** (-loss_db / 20)
    cc, cb = stage_two.coupling_for(design, 2.0, attenuation, table)
    device = stage_two.input_capacitance_pf(design, 2.0, table)
    assert cc / (cc + (cb or 0.0) + device) == pytest.approx(attenuation, rel=1e-9)


def test_divider_of_no_loss_or_a_gain_raises(sized):
    _, table, design, _ = sized
    for attenuation in (0.0, 1.0, 1.2):
        with pytest.raises(input_stage.SizingError, match="divider"):
            stage_two.coupling_for(design, 2.0, attenuation, table)


def test_input_capacitance_by_hand(sized):
    _, table, design, _ = sized
    device = hbt.operating(stage_two.Q3, 2.0, "tt", table)
    assert stage_two.input_capacitance_pf(design, 2.0, table) == pytest.approx((device.cpi_f + device.cmu_f) * 1e12)


def test_rendered_stage_two_with_the_divider_cap(sized):
    demand, table, design, _ = sized
    divided = stage_two.design(demand, table=table, attenuator=(0.5, 3.0))
    summary = stage_two.summary(demand, divided, table)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    text = environment.get_template("stage_two.spice.j2").render(stage_two=summary, source="test",
                                                                 emitter={"le": "0.9u", "we": "0.07u"},
                                                                 micron=spice_format.micron, inductor_terminals=3)
    assert sum(line.startswith("XCb b3 gnd cap_cmim") for line in text.splitlines()) == 1
    assert summary["cb"]["c_pf"] == pytest.approx(3.0, rel=0.005)
    assert summary["cc"]["c_pf"] == pytest.approx(0.5, rel=0.005)


def test_rendered_stage_two(sized):
    _, _, _, summary = sized
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined)
    text = environment.get_template("stage_two.spice.j2").render(stage_two=summary, source="test",
                                                                 emitter={"le": "0.9u", "we": "0.07u"},
                                                                 micron=spice_format.micron, inductor_terminals=3)
    lines = text.splitlines()
    assert ".subckt stage_two t1 t2 b2 ibias2 vcc gnd" in lines
    assert sum(line.startswith("XQ3_") for line in lines) == summary["q3"]["instances"]
    assert sum(line.startswith("XQ4_") for line in lines) == summary["q4"]["instances"]
    assert sum(line.startswith("XQref2_") for line in lines) == summary["qref2"]["instances"]
    assert " m=" not in text
    assert all(line.split()[1:4] == ["t2", "b2", "c3"] for line in lines if line.startswith("XQ4_"))
    assert not any(line.startswith("XCb") for line in lines)
    spiral = summary["degeneration"]
    assert [line.split()[:4] for line in lines if line.startswith("XLe")] == [["XLe", "e3", "gnd", "gnd"]]
    assert f"nr_r={spiral['turns']}" in next(line for line in lines if line.startswith("XLe"))
    assert not any(line.startswith("XRe ") for line in lines)
    assert sum(line.startswith("XReref eref2 gnd gnd rsil") for line in lines) == 1
    assert sum(line.startswith("XCref2 ibias2 gnd cap_cmim") for line in lines) == 1


def test_rsil_partner_against_the_kit_model(sized, tmp_path):
    # 1 mA through the partner at 27 C and at 125 C; the kit's rsil rises by 3100 ppm/K and 0.3 ppm/K2
    _, _, design, _ = sized
    partner = design.degeneration_ref
    characterise.prepare(tmp_path)
    found = {}
    for temperature in (27, 125):
        deck = "\n".join([f"rsil partner at {temperature} C", ".lib cornerRES.lib res_typ",
                          f".temp {temperature}", "i1 0 a 1m",
                          f"xr a 0 0 rsil w={partner['w_um']}u l={partner['l_um']}u b=0",
                          ".control", "op", "let resistance = v(a) * 1000", "print resistance", ".endc", ".end", ""])
        output = characterise.run_deck(tmp_path, f"rsil_{temperature}", deck)
        found[temperature] = characterise.values(output)["resistance"]
    assert found[27] == pytest.approx(partner["ohm"], rel=0.005)
    assert found[125] / found[27] == pytest.approx(1 + 3100e-6 * 98 + 0.3e-6 * 98 ** 2, rel=0.005)


def test_emitter_spiral_past_the_largest_drawable_raises(sized):
    # about 10 nH can still be drawn within the marker and the turns tried; 13.3 nH cannot
    demand, _, _, _ = sized
    assert stage_two.degeneration(demand, 15.0, 0.11)["l_nh"] == pytest.approx(10.02, rel=0.01)
    with pytest.raises(input_stage.SizingError, match="no emitter spiral of 13.288 nH"):
        stage_two.degeneration(demand, 19.9, 0.11)

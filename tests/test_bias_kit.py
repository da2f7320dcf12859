import pytest

from cestune.sizing import bias, bias_check, hbt, passives, request

STAGE_ONE_MA = [3.0, 2.8, 2.3, 2.6]
STAGE_TWO_MA = [3.2, 2.5, 1.5, 2.8]

# stand-in stages: stage one as lna_input (Q1 4 x Nx 4, Ls of 0.8 ohm), stage two with a matched emitter rppd
FEED = passives.rppd(3000.0, 0.5)
FEED_REF = passives.rppd(48000.0, 0.5)
STAGES = {
    "one": bias_check.Mirror("ibias1", 4, 4, FEED, FEED_REF, emitter_ohm=0.8),
    "two": bias_check.Mirror("ibias2", 4, 4, FEED, FEED_REF, emitter_ohm=10.0, emitter_ref_ohm=160.0),
}


def feed(mirror):
    law = mirror.law("tt")
    return {key: law[key] for key in ("feed_ohm", "feed_ref_ohm", "emitter_ohm", "emitter_ref_ohm")}


@pytest.fixture(scope="module")
def design():
    return bias.design_bias(request.read(None), STAGE_ONE_MA, STAGE_TWO_MA, 16, 16, feed(STAGES["one"]),
                            feed(STAGES["two"]))


def predicted(design, stage, code, corner, table):
    """Stage current from the law, with beta of the reference taken at the current that the law gives."""
    mirror = STAGES[stage].law(corner)
    current = bias.stage_current(design, code, design[f"stage_{stage}"]["beta_tt"], stage, corner, mirror=mirror)
    for _ in range(3):
        beta = hbt.operating(hbt.Device(1, 1), current / mirror["ratio"], corner, table).beta
        current = bias.stage_current(design, code, beta, stage, corner, mirror=mirror)
    return current, beta


def test_mirror_equations_against_slow_hot(design, tmp_path):
    table = hbt.read_table()
    nf_code, gain_code, _ = bias.codes(design, STAGE_ONE_MA[0], STAGE_TWO_MA[0])
    figures, _, _ = bias_check.operating_point(design, "slow_hot", (nf_code, gain_code), tmp_path,
                                               (STAGES["one"], STAGES["two"]))
    for k, (stage, code) in enumerate((("one", nf_code), ("two", gain_code)), start=1):
        law, beta = predicted(design, stage, code, "slow_hot", table)
        reference = bias.reference_ma(design, code, stage, "slow_hot")
        simulated = figures[f"ic{k}_ma"]
        error = (law - simulated) / simulated * 100
        print(f"slow_hot stage {stage} code {code}: ngspice {simulated:.4f} mA, law {law:.4f} mA "
              f"({error:+.2f} %), beta {beta:.0f}, reference ngspice {figures[f'iref{k}_ma']:.5f} mA, "
              f"law {reference:.5f} mA")
        assert abs(error) < 3


def test_law_misses_a_halved_unit(design, tmp_path):
    table = hbt.read_table()
    halved = {**design, "stage_one": {**design["stage_one"], "unit_ua": design["stage_one"]["unit_ua"] / 2}}
    figures, _, _ = bias_check.operating_point(design, "slow_hot", (15, 15), tmp_path, (STAGES["one"],))
    law, _ = predicted(halved, "one", 15, "slow_hot", table)
    assert abs(law - figures["ic1_ma"]) / figures["ic1_ma"] > 0.3


@pytest.mark.parametrize("codes, iref", [((0, 0), True), ((0, 0), False), ((15, 15), False), ((15, 15), True)])
def test_no_device_past_its_rating_at_fast_hot(design, tmp_path, codes, iref):
    figures, voltages, stress = bias_check.operating_point(design, "fast_hot", codes, tmp_path,
                                                           (STAGES["one"], STAGES["two"]), iref=iref)
    device, volts, pair = bias_check.worst_stress(stress)
    nodes = {stage: voltages[f"xbias.diode{k}"] for k, stage in ((1, "one"), (2, "two"))}
    print(f"fast_hot codes {codes} iref {'on' if iref else 'off'}: worst {device} {volts:.4f} V "
          f"({pair[0]} to {pair[1]}), diode nodes {nodes['one']:.4f} and {nodes['two']:.4f} V, "
          f"vcc {figures['irail_ma']:.4f} mA")
    assert volts <= 1.32
    if codes == (0, 0) or not iref:
        for stage, node_v in nodes.items():
            assert node_v < 1.32
            assert node_v == pytest.approx(design[f"stage_{stage}"]["code_zero_node_v"], abs=0.03)


@pytest.mark.parametrize("iref", [True, False])
def test_no_device_past_its_rating_with_vcc_before_vbias(design, tmp_path, monkeypatch, iref):
    # vcc at its fast_hot maximum while the bias rail, and with it every code bit, is still at 0 V
    supply = bias_check.bias_supply
    monkeypatch.setattr(bias_check, "bias_supply", lambda bias, corner: (supply(bias, corner)[0], 0.0))
    _, _, stress = bias_check.operating_point(design, "fast_hot", (0, 0), tmp_path,
                                              (STAGES["one"], STAGES["two"]), iref=iref)
    device, volts, pair = bias_check.worst_stress(stress)
    print(f"fast_hot, vcc without vbias, iref {'on' if iref else 'off'}: worst {device} {volts:.4f} V "
          f"({pair[0]} to {pair[1]})")
    assert volts <= 1.32


def test_kit_absent_fails(design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(RuntimeError, match="cornerHBT.lib"):
        bias_check.operating_point(design, "tt", (1, 1), tmp_path)

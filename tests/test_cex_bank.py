import jinja2
import pytest

from cestune.netlist import TEMPLATES
from cestune.sizing import cex_bank, characterise, hbt, input_stage, request


def render(bank):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template("cex_bank.spice.j2").render(cex_bank=cex_bank.summary(bank), source="test")


def bank_deck(bank, vbias=1.2):
    frequency = hbt.FREQUENCY_HZ
    lines = ["cex_bank at every code", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
             ".lib cornerCAP.lib cap_typ", render(bank)]
    for code in cex_bank.CODES:
        bits = [(code >> bit) & 1 for bit in range(cex_bank.BITS)]
        lines += [f"vb{code} b{code} 0 dc 0 ac 1",
                  f"vhigh{code} high{code} 0 {vbias * bits[1]}",
                  f"vlow{code} low{code} 0 {vbias * bits[0]}",
                  f"xbank{code} b{code} 0 0 high{code} low{code} cex_bank"]
    lines += [".control", "op", f"ac lin 1 {frequency} {frequency}"]
    for code in cex_bank.CODES:
        lines += [f"let c{code}_pf = -imag(i(vb{code})) / (2 * pi * {frequency}) * 1e12", f"print c{code}_pf"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    bank = cex_bank.build(0.5, 0.18, 7.0)
    folder = tmp_path_factory.mktemp("bank")
    characterise.prepare(folder)
    found = characterise.values(characterise.run_deck(folder, "bank", bank_deck(bank)))
    return bank, found


@pytest.mark.parametrize("code", cex_bank.CODES)
def test_capacitance_per_code_against_ngspice(measured, code):
    bank, found = measured
    assert found[f"c{code}_pf"] == pytest.approx(bank.switched_pf(code), rel=0.03)


def test_capacitance_rises_with_the_code_in_binary_steps(measured):
    _, found = measured
    steps = [found[f"c{code + 1}_pf"] - found[f"c{code}_pf"] for code in range(3)]
    assert all(step > 0 for step in steps)
    # a swapped bit would make the step from 1 to 2 twice the others, or negative
    assert steps[1] == pytest.approx(steps[0], rel=0.05)
    assert steps[2] == pytest.approx(steps[0], rel=0.05)


def test_swapped_bits_are_caught(measured):
    bank, found = measured
    assert found["c1_pf"] != pytest.approx(bank.switched_pf(2), rel=0.03)
    assert found["c2_pf"] != pytest.approx(bank.switched_pf(1), rel=0.03)


def test_rendered_bank_has_one_switch_a_unit():
    text = render(cex_bank.build(0.5, 0.18, 7.0))
    assert text.splitlines()[1] == ".subckt cex_bank b1 e1 gnd cex_code[1] cex_code[0]"
    assert text.count("cap_cmim") == cex_bank.UNITS
    assert text.count("sg13_lv_nmos") == cex_bank.UNITS
    assert text.count("cex_code[1] e1 gnd sg13_lv_nmos") == 2
    assert text.count("cex_code[0] e1 gnd sg13_lv_nmos") == 1
    assert " m=" not in text


@pytest.mark.parametrize("code", [-1, 4, 1.0, True, None, "2"])
def test_a_code_outside_the_bank_raises(code):
    with pytest.raises(ValueError, match="cex_code"):
        cex_bank.build(0.5, 0.18, 7.0).loads(code)


def test_switch_figures_against_the_kit(tmp_path):
    found = cex_bank.measure_switch(tmp_path)
    assert found["on_ohm"] == pytest.approx(cex_bank.SWITCH_ON_OHM, rel=0.02)
    assert found["on_ff"] == pytest.approx(cex_bank.SWITCH_ON_FF, rel=0.02)
    assert found["off_drain_ff"] == pytest.approx(cex_bank.SWITCH_OFF_DRAIN_FF, rel=0.02)
    assert found["off_source_ff"] == pytest.approx(cex_bank.SWITCH_OFF_SOURCE_FF, rel=0.02)


@pytest.fixture(scope="module")
def designed():
    demand = request.read(None)
    table = hbt.read_table()
    first = input_stage.size(demand, table)
    currents = [3.0, 2.8, 2.4, 2.4]
    bank, codes = cex_bank.design(demand, first, demand.profiles, currents, table)
    return demand, first, currents, bank, codes, table


def test_each_profile_takes_the_code_with_the_least_worst_reflection(designed):
    demand, first, currents, bank, codes, table = designed
    devices = cex_bank.Devices(table)
    for profile, current, choice in zip(demand.profiles, currents, codes):
        band = cex_bank.band_request(demand, profile)
        others = [cex_bank.worst_edge_reflection(devices(current), first, bank, code, band)[0]
                  for code in cex_bank.CODES]
        assert choice["worst_s11_db"] == pytest.approx(min(others))
        assert choice["code"] == others.index(min(others))


def test_lowest_band_takes_the_most_capacitance(designed):
    demand, _, _, bank, codes, _ = designed
    assert codes[0]["code"] > codes[2]["code"]
    assert codes[2]["code"] == codes[3]["code"]
    assert all(choice["worst_s11_db"] < -10 for choice in codes)


def test_design_needs_a_current_for_every_profile(designed):
    demand, first, _, _, _, table = designed
    with pytest.raises(input_stage.SizingError, match="every profile"):
        cex_bank.design(demand, first, demand.profiles, [3.0, 2.8], table)

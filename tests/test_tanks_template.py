import copy
import json
import pathlib
import re

import jinja2
import pytest
from scipy.optimize import brentq

from cestune import netlist
from cestune.netlist import lna, tank_check
from cestune.sizing import output_match, passives, request, tank_model, tanks

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tank():
    return tanks.design_tank("tank_one", 0.35, 2000.0, request.read(None))


def body(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_tank_ports_in_order(tank):
    text = tank_check.render(tank, name="tank_two")
    assert ".subckt tank_two t vcc gnd code[4] code[3] code[2] code[1] code[0]" in text
    assert text.rstrip().endswith(".ends tank_two")


def test_spiral_line_runs_from_vcc_to_the_tank_node(tank):
    spiral = tank["spiral"]
    line = (f"XL vcc t gnd inductor2 w={spiral['w_um']:g}u s={spiral['s_um']:g}u d={spiral['d_um']:g}u "
            f"nr_r={spiral['turns']}")
    assert line in body(tank_check.render(tank))


def test_every_bit_has_its_devices_on_its_own_code_line(tank):
    lines = body(tank_check.render(tank))
    for bit in tank["bits"]:
        devices = [line for line in lines if line.startswith(f"XV{bit['bit']}_")]
        assert len(devices) == bit["devices"]
        for line in devices:
            drain, gate, source, well = line.split()[1:5]
            assert drain == source == well == f"well{bit['bit']}"
            assert gate == f"g{bit['bit']}"
            assert "rfmode=1" in line and f"l={tank['unit']['l_um']:g}u" in line
        couplings = [line for line in lines if line.startswith(f"XCc{bit['bit']}_")]
        assert len(couplings) == bit["coupling"]["count"]
        assert all(line.split()[1:3] == ["t", f"g{bit['bit']}"] for line in couplings)
        assert [line.split()[1:3] for line in lines if line.startswith(f"XRg{bit['bit']} ")] == [
            [f"g{bit['bit']}", "gbias"]]


def test_every_code_line_reaches_its_bit_through_the_feed_alone(tank):
    lines = body(tank_check.render(tank))[1:-1]
    for bit in tank["bits"]:
        port = f"code[{bit['bit']}]"
        assert [line.split()[0] for line in lines if port in line.split()] == [f"XRf{bit['bit']}"]
        decoupling = [line.split()[1:4] for line in lines if line.startswith(f"XCd{bit['bit']}_")]
        assert decoupling == [[f"well{bit['bit']}", "gnd", "cap_cmim"]] * bit["decoupling"]["count"]


def test_rendered_tank_passes_the_decoupling_check(tank):
    assert tank_check.decoupling_misses(tank, tank_check.render(tank)) == []


def side_um(c_pf):
    return brentq(lambda side: passives.cmim_capacitance(side, side) * 1e12 - c_pf, 1.0, 200.0)


def with_decoupling(tank, bit, pieces_pf):
    changed = copy.deepcopy(tank)
    entry = changed["bits"][bit]
    entry["decoupling"] = {"w_um": 1.0, "l_um": 1.0, "c_pf": 0.0, "count": 0}
    text = tank_check.render(changed)
    lines = [f"XCd{bit}_{k + 1} well{bit} gnd cap_cmim w={side_um(c_pf):.6f}u l={side_um(c_pf):.6f}u"
             for k, c_pf in enumerate(pieces_pf)]
    feed = next(line for line in text.splitlines() if line.startswith(f"XRf{bit} "))
    return text.replace(feed, "\n".join(lines + [feed]))


def required_pf(tank, bit):
    return tanks.COUPLING_RATIO * tank["bits"][bit]["devices"] * tank["unit"]["c_on_max_pf"]


@pytest.mark.parametrize("bit", [0, 4])
def test_decoupling_just_above_ten_times_passes(tank, bit):
    total = 1.001 * required_pf(tank, bit)
    pieces = [total / 2] * 2 if bit else [total]
    assert tank_check.decoupling_misses(tank, with_decoupling(tank, bit, pieces)) == []


@pytest.mark.parametrize("bit", [0, 4])
def test_decoupling_just_below_ten_times_fails(tank, bit):
    total = 0.999 * required_pf(tank, bit)
    pieces = [total / 2] * 2 if bit else [total]
    misses = tank_check.decoupling_misses(tank, with_decoupling(tank, bit, pieces))
    assert len(misses) == 1 and misses[0].startswith(f"bit {bit} has") and "of decoupling" in misses[0]


@pytest.mark.parametrize("pieces, passes", [
    ([7.49, 2.6], True),
    ([2.6, 7.49], True),
    ([7.51, 2.6], False),
    ([2.6, 7.51], False),
])
def test_decoupling_pieces_either_side_of_the_largest(tank, pieces, passes):
    misses = tank_check.decoupling_misses(tank, with_decoupling(tank, 4, pieces))
    assert (misses == []) is passes
    if not passes:
        assert misses == ["bit 4 has a decoupling piece of 7.510 pF, above 7.5 pF"]


def with_feed(tank, bit, ohm):
    changed = copy.deepcopy(tank)
    changed["bits"][bit]["feed"] = passives.rppd(ohm)
    return tank_check.render(changed), changed["bits"][bit]["feed"]["ohm"]


def test_feed_either_side_of_its_least_resistance(tank):
    text, ohm = with_feed(tank, 2, 10.05e3)
    assert ohm >= tanks.FEED_MINIMUM_OHM and tank_check.decoupling_misses(tank, text) == []
    text, ohm = with_feed(tank, 2, 9.95e3)
    assert ohm < tanks.FEED_MINIMUM_OHM
    assert tank_check.decoupling_misses(tank, text) == [f"bit 2 is fed through {ohm:.0f} ohm, below 10000 ohm"]


def test_missing_feed_fails(tank):
    text = "\n".join(line for line in tank_check.render(tank).splitlines() if not line.startswith("XRf3 "))
    assert tank_check.decoupling_misses(tank, text) == ["bit 3 has 0 rppd from code[3] to well3, not one"]


def test_varactors_on_the_code_line_fail(tank):
    text = "\n".join(line.replace("well1", "code[1]") if line.startswith("XV1_") else line
                     for line in tank_check.render(tank).splitlines())
    assert tank_check.decoupling_misses(tank, text) == ["bit 1 has its varactors on the port code[1]"]


def test_decoupling_to_the_wrong_node_fails(tank):
    text = tank_check.render(tank).replace("XCd0_1 well0 gnd", "XCd0_1 well0 vcc")
    assert tank_check.decoupling_misses(tank, text) == [
        f"bit 0 has 0.0000 pF of decoupling at well0, below {required_pf(tank, 0):.4f} pF"]


@pytest.mark.parametrize("garble", [
    lambda tank, text: ({**tank, "unit": {}}, text),
    lambda tank, text: ({**tank, "unit": dict(tank["unit"], c_on_max_pf="n/a")}, text),
    lambda tank, text: (tank, text.replace(".subckt tank_one", ".subckt tank_other")),
    lambda tank, text: (tank, text.replace("XCd2_1 well2 gnd cap_cmim w=", "XCd2_1 well2 gnd cap_cmim w=x")),
    lambda tank, text: (tank, text.replace("XRf2 code[2] well2 gnd rppd w=0.5u", "XRf2 code[2] well2 gnd rppd w=0.5")),
    lambda tank, text: (tank, text.replace("XV3_1 well3 g3 well3 well3", "XV3_1 well3 g3 well3")),
    lambda tank, text: (tank, text.replace(".ends tank_one", "")),
])
def test_garbled_input_to_the_decoupling_check_raises(tank, garble):
    changed, text = garble(tank, tank_check.render(tank))
    with pytest.raises(tank_model.TankError):
        tank_check.decoupling_misses(changed, text)


def test_netlist_step_refuses_a_tank_without_its_decoupling(tank, tmp_path, monkeypatch):
    document = json.loads((CASES / "sizing_input_example.json").read_text())
    document["tank_one"] = copy.deepcopy(tank)
    document["tank_one"]["bits"][0]["decoupling"]["w_um"] = 5.0
    document["tank_one"]["bits"][0]["decoupling"]["l_um"] = 5.0
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "sizing.json").write_text(json.dumps(document))
    with pytest.raises(netlist.SizingError, match="bit 0 has"):
        netlist.run(tmp_path)
    assert not (tmp_path / "netlist" / "lna.spice").exists()


def test_no_ideal_element_and_no_m(tank):
    for line in body(tank_check.render(tank))[1:-1]:
        assert line[0] == "X"
        assert " m=" not in line


def test_tank_blocks_pass_the_lna_port_check(tank):
    environment = netlist.environment(())
    for block in lna.BLOCKS:
        if block.name in ("tank_one", "tank_two"):
            found = lna.render_block(environment, {block.name: tank}, block, "test")
            assert found[block.name][0] == block.ports


def test_tank_without_its_bits_fails_to_render(tank):
    garbled = {key: value for key, value in tank.items() if key != "bits"}
    with pytest.raises(jinja2.UndefinedError):
        tank_check.render(garbled)


def test_output_match_renders_the_tap_and_the_series_cap():
    values = {"c_top_pf": 1.0, "c_bottom_pf": 0.3, "c_series_pf": 5.0, "bleed_ohm": 2e4, "load_ohm": 50.0}
    devices, bleed, _ = output_match.as_drawn(values)
    match = {"c_top": devices["c_top"], "c_bottom": devices["c_bottom"], "c_series": devices["c_series"],
             "bleed": bleed}
    block = next(block for block in lna.BLOCKS if block.name == "output_match")
    found = lna.render_block(netlist.environment(()), {"output_match": match}, block, "test")
    ports, lines, _ = found["output_match"]
    assert ports == ("t2", "rfout", "gnd")
    nodes = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("X")}
    assert nodes == {"XCtop": ["t2", "tap"], "XCbottom": ["tap", "gnd"], "XCseries": ["tap", "rfout"],
                     "XRbleed": ["tap", "gnd"]}
    assert re.search(rf"XCtop t2 tap cap_cmim w={devices['c_top']['w_um']:g}u", "\n".join(lines))


def test_check_deck_drives_the_bits_of_the_code(tank):
    deck = tank_check.spice_deck(tank, request.read(None), 11, "fast_hot")
    levels = dict(re.findall(r"^vcode(\d) code\d 0 (\S+)$", deck, re.MULTILINE))
    assert levels == {"0": "1.32", "1": "1.32", "2": "0", "3": "1.32", "4": "0"}
    assert "xtank t vcc 0 code4 code3 code2 code1 code0 tank_one" in deck
    assert "vcc vcc 0 1.65" in deck and ".lib cornerMOSlv.lib mos_ff" in deck

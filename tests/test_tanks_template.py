import re

import jinja2
import pytest

from cestune import netlist
from cestune.netlist import lna
from cestune.sizing import output_match, request, tanks


@pytest.fixture(scope="module")
def tank():
    return tanks.design_tank("tank_one", 0.35, 2000.0, request.read(None))


def body(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_tank_ports_in_order(tank):
    text = tanks.render(tank, name="tank_two")
    assert ".subckt tank_two t vcc gnd code[4] code[3] code[2] code[1] code[0]" in text
    assert text.rstrip().endswith(".ends tank_two")


def test_spiral_line_runs_from_vcc_to_the_tank_node(tank):
    spiral = tank["spiral"]
    line = (f"XL vcc t gnd inductor2 w={spiral['w_um']:g}u s={spiral['s_um']:g}u d={spiral['d_um']:g}u "
            f"nr_r={spiral['turns']}")
    assert line in body(tanks.render(tank))


def test_every_bit_has_its_devices_on_its_own_code_line(tank):
    lines = body(tanks.render(tank))
    for bit in tank["bits"]:
        devices = [line for line in lines if line.startswith(f"XV{bit['bit']}_")]
        assert len(devices) == bit["devices"]
        for line in devices:
            drain, gate, source, well = line.split()[1:5]
            assert drain == source == well == f"code[{bit['bit']}]"
            assert gate == f"g{bit['bit']}"
            assert "rfmode=1" in line and f"l={tank['unit']['l_um']:g}u" in line
        couplings = [line for line in lines if line.startswith(f"XCc{bit['bit']}_")]
        assert len(couplings) == bit["coupling"]["count"]
        assert all(line.split()[1:3] == ["t", f"g{bit['bit']}"] for line in couplings)
        assert [line.split()[1:3] for line in lines if line.startswith(f"XRg{bit['bit']} ")] == [
            [f"g{bit['bit']}", "gbias"]]


def test_no_ideal_element_and_no_m(tank):
    for line in body(tanks.render(tank))[1:-1]:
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
        tanks.render(garbled)


def test_output_match_renders_the_tap_and_the_series_cap():
    values = {"c_top_pf": 1.0, "c_bottom_pf": 0.3, "c_series_pf": 5.0, "bleed_ohm": 2e4, "load_ohm": 50.0}
    devices, bleed, _ = output_match._drawn(values)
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
    deck = tanks.spice_deck(tank, request.read(None), 11, "fast_hot")
    levels = dict(re.findall(r"^vcode(\d) code\d 0 (\S+)$", deck, re.MULTILINE))
    assert levels == {"0": "1.32", "1": "1.32", "2": "0", "3": "1.32", "4": "0"}
    assert "xtank t vcc 0 code4 code3 code2 code1 code0 tank_one" in deck
    assert "vcc vcc 0 1.65" in deck and ".lib cornerMOSlv.lib mos_ff" in deck

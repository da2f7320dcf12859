import copy
import json
import pathlib

import pytest

from cestune import netlist, spice_format
from cestune.layout import lna_input
from cestune.sizing import passives

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.mark.parametrize("c_pf, count", [(passives.CMIM_MAXIMUM_PF, 1), (passives.CMIM_MAXIMUM_PF + 0.01, 2),
                                         (3 * passives.CMIM_MAXIMUM_PF + 0.01, 4)])
def test_units_either_side_of_the_largest_device(c_pf, count):
    cap = passives.cmim_repeated(c_pf)
    assert cap.get("count", 1) == count
    assert cap["c_pf"] == pytest.approx(c_pf, rel=0.01)
    assert passives.cmim_capacitance(cap["w_um"], cap["l_um"]) * 1e12 <= passives.CMIM_MAXIMUM_PF


@pytest.mark.parametrize("c_pf", [0.0, -1.0])
def test_no_capacitance_raises(c_pf):
    with pytest.raises(ValueError):
        passives.cmim_repeated(c_pf)


def repeated_sizing():
    sizing = copy.deepcopy(json.loads((CASES / "sizing_input_example.json").read_text())["input"])
    sizing["cin"] = passives.cmim_repeated(9.04)
    return sizing


def test_the_schematic_repeats_the_units():
    text = netlist.render(repeated_sizing())
    unit = repeated_sizing()["cin"]
    assert text.count(f"rfin b1 cap_cmim w={spice_format.micron(unit['w_um'])} l={spice_format.micron(unit['l_um'])}") == 2
    assert "XCin rfin b1" in text and "XCin_2 rfin b1" in text
    assert " m=" not in text


@pytest.mark.parametrize("count", [0, 17, 1.5, True])
def test_a_garbled_count_raises(count):
    sizing = repeated_sizing()
    sizing["cin"]["count"] = count
    with pytest.raises(netlist.SizingError):
        netlist.render(sizing)


def test_the_layout_refuses_repeated_units():
    with pytest.raises(netlist.SizingError, match="draws cin as one cap_cmim"):
        lna_input.devices(repeated_sizing())

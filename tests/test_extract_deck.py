import pathlib

import pytest

from cestune.extract import deck

CASES = pathlib.Path(__file__).parent / "cases"
DECK_NETLIST = CASES / "extract_deck_netlist.cir"


def test_reads_the_deck_netlist():
    netlist = deck.read_netlist(DECK_NETLIST)

    assert netlist.cell == "lna_input"
    assert netlist.ports == ["rfin", "ibias", "LB|gnd", "out", "LA|e1"]
    assert [device.model for device in netlist.devices] == [
        "npn13G2", "npn13G2", "rppd", "cap_cmim", "inductor", "ptap1"]

    npn = netlist.devices[0]
    assert npn.nets == ("out", "$2", "LA|e1", "$1")
    assert npn.parameters["le"] == pytest.approx(0.9e-6)
    assert npn.parameters["we"] == pytest.approx(70e-9)
    assert npn.parameters["Nx"] == 4

    # the continuation line belongs to the second transistor
    assert netlist.devices[1].parameters["m"] == 1

    capacitor = netlist.devices[3]
    assert capacitor.parameters["A"] == pytest.approx(2861.715e-12)
    assert netlist.devices[4].parameters["d"] == pytest.approx(61.9e-6)


def test_nets_in_order_of_first_use():
    netlist = deck.read_netlist(DECK_NETLIST)
    assert netlist.nets() == ["rfin", "ibias", "LB|gnd", "out", "LA|e1", "$2", "$1"]


@pytest.mark.parametrize("text, value", [
    ("1", 1.0), ("2.5u", 2.5e-6), ("70n", 70e-9), ("3p", 3e-12), ("4f", 4e-15), ("2MEG", 2e6),
    ("1e-6", 1e-6), (".5u", 0.5e-6), ("-3k", -3e3)])
def test_values_with_suffixes(text, value):
    assert deck.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1x", "1.2.3", "one"])
def test_garbled_values_raise(text):
    with pytest.raises(deck.NetlistError):
        deck.parse_value(text)


def garbled(tmp_path, old, new):
    text = DECK_NETLIST.read_text()
    assert old in text
    path = tmp_path / "garbled.cir"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    # one terminal short and one too many
    ("Q$1 out \\$2 LA|e1 \\$1 npn13G2", "Q$1 out \\$2 LA|e1 npn13G2"),
    ("Q$1 out \\$2 LA|e1 \\$1 npn13G2", "Q$1 out \\$2 LA|e1 \\$1 \\$1 npn13G2"),
    ("w=0.5u l=5.57u", "w=0.5x l=5.57u"),
    ("w=0.5u l=5.57u", "w= l=5.57u"),
    ("w=0.5u l=5.57u", "=0.5u l=5.57u"),
    ("rppd w=0.5u", "w=0.5u rppd"),
    ("cap_cmim", "cap_weird"),
    ("R$6 LB|gnd \\$1 ptap1", ".param x=1\nR$6 LB|gnd \\$1 ptap1"),
    (".ENDS lna_input", ""),
    (".SUBCKT lna_input", "* .SUBCKT lna_input"),
    (".ENDS lna_input", ".ENDS lna_input\nR$7 a b ptap1"),
    (".ENDS lna_input", ".ENDS lna_input\n.SUBCKT other a\n.ENDS other"),
    ("* Written", "+ stray\n* Written"),
])
def test_garbled_lines_raise(tmp_path, old, new):
    with pytest.raises(deck.NetlistError):
        deck.read_netlist(garbled(tmp_path, old, new))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(deck.NetlistError):
        deck.read_netlist(tmp_path / "absent.cir")


def test_empty_netlist_raises(tmp_path):
    path = tmp_path / "empty.cir"
    path.write_text("* Extracted by KLayout with SG13G2 LVS runset\n")
    with pytest.raises(deck.NetlistError):
        deck.read_netlist(path)

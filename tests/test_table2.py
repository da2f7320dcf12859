import math
import pathlib
import re

import pytest

FIXTURE = pathlib.Path(__file__).parent / "fixtures" / "reference_table2.txt"
INDUCTORS = ("Ld", "Lg", "Ls", "Ll", "Lo")
VARACTORS = ("Cvar D", "Cvar L")
BAND_GHZ = (1.8, 2.5)
CENTRE_GHZ = 2.165


class TableError(ValueError):
    pass


def parse_table2(text):
    """Inductors in nH and varactor ranges in pF from the text of Table II; raise on anything missing or garbled."""
    if "TABLE II" not in text:
        raise TableError("the text holds no TABLE II heading")
    inductors = {}
    for name in INDUCTORS:
        found = re.findall(rf"(?<![A-Za-z]){name}\s*=\s*([0-9]+(?:\.[0-9]+)?)(?![0-9.,])", text)
        if len(found) != 1:
            raise TableError(f"{name} appears {len(found)} times with a value, not once")
        inductors[name] = float(found[0])
    varactors = {}
    for name in VARACTORS:
        pattern = re.escape(name) + r"\s*=\s*\(\s*([0-9]+(?:\.[0-9]+)?)\s*,\s*([0-9]+(?:\.[0-9]+)?)\s*\)"
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise TableError(f"{name} appears {len(found)} times with a range, not once")
        low, high = (float(value) for value in found[0])
        if not 0 < low < high:
            raise TableError(f"{name} range ({low}, {high}) is not increasing")
        varactors[name] = (low, high)
    for name, value in inductors.items():
        if not value > 0:
            raise TableError(f"{name} = {value} is not a positive inductance")
    return inductors, varactors


def resonance_ghz(l_nh, c_pf):
    return 1 / (2 * math.pi * math.sqrt(l_nh * 1e-9 * c_pf * 1e-12)) / 1e9


def tank_resonances():
    inductors, varactors = parse_table2(FIXTURE.read_text())
    return {
        "Ld": [resonance_ghz(inductors["Ld"], c) for c in varactors["Cvar D"]],
        "Ll": [resonance_ghz(inductors["Ll"], c) for c in varactors["Cvar L"]],
    }


def test_parser_reads_every_value():
    inductors, varactors = parse_table2(FIXTURE.read_text())
    assert set(inductors) == set(INDUCTORS)
    assert set(varactors) == set(VARACTORS)
    assert inductors["Ls"] < inductors["Ld"] < inductors["Ll"] < inductors["Lg"] < inductors["Lo"]


@pytest.mark.parametrize("tank", ["Ld", "Ll"])
def test_tank_ends_lie_in_band(tank):
    for frequency in tank_resonances()[tank]:
        assert BAND_GHZ[0] <= frequency <= BAND_GHZ[1]


@pytest.mark.parametrize("tank", ["Ld", "Ll"])
def test_tank_ends_bracket_centre(tank):
    high_capacitance_end, low_capacitance_end = tank_resonances()[tank]
    assert high_capacitance_end > CENTRE_GHZ > low_capacitance_end


def test_resonance_against_hand_value():
    # 1.6 nH with 2.7 pF: 1 / (2 pi sqrt(4.32e-21)) = 2.4215 GHz
    assert resonance_ghz(1.6, 2.7) == pytest.approx(2.4215, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("", "TABLE II"),
    ("TABLE II.\nLd=1.6 Lg=12.2 Ls=0.1 Ll=6.4\nCvar D=(2.7,4.3) Cvar L=(0.7,1.1)", "Lo"),
    ("TABLE II.\nLd=1.6 Lg=12.2 Ls=0.1 Ll=6.4 Lo=16.9\nCvar D=(2.7,4.3) Cvar L=(0.7,", "Cvar L"),
    ("TABLE II.\nLd=1.6 Lg=12.2 Ls=0.1 Ll=6.4 Lo=16.9\nCvar D=(4.3,2.7) Cvar L=(0.7,1.1)", "Cvar D"),
    ("TABLE II.\nLd=1.6 Ld=1.7 Lg=12.2 Ls=0.1 Ll=6.4 Lo=16.9\nCvar D=(2.7,4.3) Cvar L=(0.7,1.1)", "Ld"),
    ("TABLE II.\nLd=1,6 Lg=12.2 Ls=0.1 Ll=6.4 Lo=16.9\nCvar D=(2.7,4.3) Cvar L=(0.7,1.1)", "Ld"),
])
def test_parser_refuses_garbled_text(text, message):
    with pytest.raises(TableError, match=message):
        parse_table2(text)


def test_parser_refuses_fixture_with_a_line_dropped():
    lines = FIXTURE.read_text().splitlines()
    damaged = "\n".join(line for line in lines if not line.startswith("mpNF1"))
    with pytest.raises(TableError, match="Ls appears 0 times"):
        parse_table2(damaged)

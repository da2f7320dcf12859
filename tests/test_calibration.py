import math
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "calibrate.inc"

# two parallel RLC tanks, driven by a current and coupled by a transconductance, each with a five-bit bank of
# switched unit capacitors; tank one is centred at 2 GHz at code 13 and tank two at code 22
# The bank switches are level-1 MOSFETs (about 1.7 ohm when on) because ngspice 45 takes a sw switch as open in ac
# whatever its control voltage.
FCENTRE = 2.0e9
INDUCTANCE = 5e-9
QUALITY = 10
UNIT = 0.02e-12
CENTRED = {"one": 13, "two": 22}
TOP = 31
LEVEL = 1.2
CODE = re.compile(r"^\s*(tank[12]_code|tank[12]_codes_below|tank[12]_codes_above)\s*=\s*(\S+)", re.MULTILINE)


def centred_capacitance():
    return 1 / ((2 * math.pi * FCENTRE) ** 2 * INDUCTANCE)


def base_capacitance(tank):
    return centred_capacitance() - CENTRED[tank] * UNIT


def tank_impedance(frequency, tank, code):
    omega = 2 * math.pi * frequency
    resistance = QUALITY * 2 * math.pi * FCENTRE * INDUCTANCE
    capacitance = base_capacitance(tank) + code * UNIT
    return 1 / (1 / resistance + 1 / (1j * omega * INDUCTANCE) + 1j * omega * capacitance)


def product_peak(code_one, code_two, centre):
    sweep = numpy.linspace(0.6 * centre, 1.4 * centre, 80001)
    response = numpy.abs(tank_impedance(sweep, "one", code_one) * tank_impedance(sweep, "two", code_two))
    return sweep[numpy.argmax(response)]


def tank_one_peak(code, centre):
    sweep = numpy.linspace(0.6 * centre, 1.4 * centre, 80001)
    return sweep[numpy.argmax(numpy.abs(tank_impedance(sweep, "one", code)))]


def nearest_codes(centre):
    """Full scans: tank one on its own node, then tank two on the product with tank one at the code found."""
    one = min(range(TOP + 1), key=lambda code: abs(tank_one_peak(code, centre) - centre))
    two = min(range(TOP + 1), key=lambda code: abs(product_peak(one, code, centre) - centre))
    return one, two


def bank(tank, node, table_code):
    lines = []
    for bit in range(5):
        weight = 2**bit
        level = LEVEL if table_code & weight else 0
        lines += [
            f"vtank{tank}{bit} tank{tank}{bit} 0 dc {level}",
            f"m{tank}{bit} {node} tank{tank}{bit} {tank}{bit}bottom 0 codeswitch w=1u l=1u",
            f"c{tank}{bit} {tank}{bit}bottom 0 {weight * UNIT}",
        ]
    return lines


def deck(table_one, table_two, centre):
    resistance = QUALITY * 2 * math.pi * FCENTRE * INDUCTANCE
    return "\n".join([
        "tank calibration search on two switched tanks of known tuning",
        f".param fcentre={centre} vbias_level={LEVEL} table_tank1_code={table_one} table_tank2_code={table_two}",
        f".param tank_code_top={TOP}",
        ".csparam fcentre={fcentre}",
        ".csparam vbias_level={vbias_level}",
        ".csparam table_tank1_code={table_tank1_code}",
        ".csparam table_tank2_code={table_tank2_code}",
        ".csparam tank_code_top={tank_code_top}",
        ".control",
        "set calibration_node_one = one",
        ".endc",
        ".model codeswitch nmos level=1 vto=0.6 kp=1",
        "idrive 0 one dc 0 ac 1",
        f"lone one 0 {INDUCTANCE}",
        f"rone one 0 {resistance}",
        f"cone one 0 {base_capacitance('one')}",
        *bank("one", "one", table_one),
        "gcouple 0 rfout one 0 1m",
        f"ltwo rfout 0 {INDUCTANCE}",
        f"rtwo rfout 0 {resistance}",
        f"ctwo rfout 0 {base_capacitance('two')}",
        *bank("two", "rfout", table_two),
        f".include {SEARCH}",
        ".end",
        "",
    ])


def calibrate(folder, table_one, table_two, centre):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "calibrate.sp").write_text(deck(table_one, table_two, centre))
    result = subprocess.run(["ngspice", "-b", "calibrate.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(CODE.findall(result.stdout))
    assert len(printed) == 6, result.stdout
    return {name: int(float(value)) for name, value in printed.items()}


def test_the_model_centres_each_tank_at_its_own_code():
    assert product_peak(CENTRED["one"], CENTRED["two"], FCENTRE) == pytest.approx(FCENTRE, rel=1e-4)
    assert nearest_codes(FCENTRE) == (CENTRED["one"], CENTRED["two"])


def test_search_from_the_low_end_finds_the_centred_codes(tmp_path):
    codes = calibrate(tmp_path, 2, CENTRED["two"], FCENTRE)
    assert (codes["tank1_code"], codes["tank2_code"]) == (CENTRED["one"], CENTRED["two"])
    assert codes["tank1_codes_below"] == CENTRED["one"]
    assert codes["tank1_codes_above"] == TOP - CENTRED["one"]
    assert codes["tank2_codes_below"] == CENTRED["two"]
    assert codes["tank2_codes_above"] == TOP - CENTRED["two"]


@pytest.mark.parametrize("table_one, table_two", [(30, 28), (28, 30), (0, 16), (31, 0)])
def test_search_from_either_end_finds_the_centred_codes(tmp_path, table_one, table_two):
    codes = calibrate(tmp_path, table_one, table_two, FCENTRE)
    assert (codes["tank1_code"], codes["tank2_code"]) == (CENTRED["one"], CENTRED["two"])


@pytest.mark.parametrize("shift", [0.985, 1.02])
def test_off_centre_search_matches_the_nearest_codes_of_a_full_scan(tmp_path, shift):
    centre = FCENTRE * shift
    codes = calibrate(tmp_path, 30, 2, centre)
    assert (codes["tank1_code"], codes["tank2_code"]) == nearest_codes(centre)


def test_centre_above_the_range_gives_the_first_code(tmp_path):
    centre = product_peak(0, 0, FCENTRE) * 1.04
    codes = calibrate(tmp_path, 20, 20, centre)
    assert (codes["tank1_code"], codes["tank2_code"]) == (0, 0)
    assert codes["tank1_codes_below"] == 0
    assert codes["tank2_codes_above"] == TOP


def test_centre_below_the_range_gives_the_last_code(tmp_path):
    centre = product_peak(TOP, TOP, FCENTRE) / 1.04
    codes = calibrate(tmp_path, 3, 3, centre)
    assert (codes["tank1_code"], codes["tank2_code"]) == (TOP, TOP)
    assert codes["tank1_codes_above"] == 0
    assert codes["tank2_codes_below"] == TOP

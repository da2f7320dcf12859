import cmath
import math
import pathlib
import re
import shutil
import subprocess

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sp.sp"

# series RLC from port 1 to port 2, with a shunt resistor at port 2 so that S22 differs from S11
Z0 = 50.0
RSERIES = 10.0
LSERIES = 20e-9
CSERIES = 1 / ((2 * math.pi * 2.0e9) ** 2 * LSERIES)
RSHUNT = 500.0
FIGURE = re.compile(r"^\s*(s11_db|s21_db|s22_db|s12_db|peak_ghz)\s*=\s*(\S+)", re.MULTILINE)

# the band edges sit unequally far from the 2 GHz resonance, once below and once above it
BANDS = {"low_edge_worse": (1.90e9, 2.05e9), "high_edge_worse": (1.95e9, 2.10e9)}


def abcd(frequency):
    omega = 2 * math.pi * frequency
    series = RSERIES + 1j * (omega * LSERIES - 1 / (omega * CSERIES))
    return 1 + series / RSHUNT, series, 1 / RSHUNT, 1.0


def s_parameters(frequency):
    a, b, c, d = abcd(frequency)
    denominator = a + b / Z0 + c * Z0 + d
    return {
        "s11": (a + b / Z0 - c * Z0 - d) / denominator,
        "s21": 2 / denominator,
        "s22": (-a + b / Z0 - c * Z0 + d) / denominator,
        "s12": 2 * (a * d - b * c) / denominator,
    }


def db(value):
    return 20 * math.log10(abs(value))


def hand_figures(flow, fhigh):
    band = numpy.arange(flow, fhigh + 0.5e6, 1e6)
    figures = {}
    for name, pick in (("s11", max), ("s21", min), ("s22", max), ("s12", max)):
        figures[f"{name}_db"] = pick(db(s_parameters(frequency)[name]) for frequency in band)
    sweep = numpy.arange(1.5e9, 3.0e9 + 0.5e6, 1e6)
    figures["peak_ghz"] = max(sweep, key=lambda frequency: abs(s_parameters(frequency)["s21"])) / 1e9
    return figures


def measurement_lines():
    """The bench's own .control lines, from the analysis through the last echo."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    start = lines.index(".control")
    end = lines.index(".endc", start)
    return lines[start + 1:end]


def deck(flow, fhigh):
    return "\n".join([
        "sp bench measurements on a series RLC of known response",
        f".param flow={flow} fhigh={fhigh}",
        ".csparam flow={flow}",
        ".csparam fhigh={fhigh}",
        f"vport1 in 0 dc 0 ac 1 portnum 1 z0 {Z0}",
        f"rseries in mid {RSERIES}",
        f"lseries mid top {LSERIES}",
        f"cseries top out {CSERIES}",
        f"rshunt out 0 {RSHUNT}",
        f"vport2 out 0 dc 0 ac 0 portnum 2 z0 {Z0}",
        ".control",
        *measurement_lines(),
        ".endc",
        ".end",
        "",
    ])


def run(folder, flow, fhigh):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "sp.sp").write_text(deck(flow, fhigh))
    result = subprocess.run(["ngspice", "-b", "sp.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(figures) == {"s11_db", "s21_db", "s22_db", "s12_db", "peak_ghz"}, result.stdout
    return figures


@pytest.fixture(scope="module", params=sorted(BANDS))
def measured(request, tmp_path_factory):
    flow, fhigh = BANDS[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    return request.param, run(folder, flow, fhigh), hand_figures(flow, fhigh)


def test_the_two_bands_put_the_worst_point_at_opposite_edges():
    for name, edge in (("low_edge_worse", 0), ("high_edge_worse", 1)):
        band = BANDS[name]
        reflections = [abs(s_parameters(frequency)["s11"]) for frequency in band]
        assert reflections[edge] > reflections[1 - edge] * 1.2


def test_the_shunt_makes_s22_differ_from_s11():
    parameters = s_parameters(1.9e9)
    assert abs(db(parameters["s22"]) - db(parameters["s11"])) > 1
    assert cmath.isclose(parameters["s12"], parameters["s21"])


@pytest.mark.parametrize("name", ["s11_db", "s21_db", "s22_db", "s12_db"])
def test_band_figures_match_the_hand_calculation(measured, name):
    band, simulated, hand = measured
    assert simulated[name] == pytest.approx(hand[name], abs=0.01), band


def test_worst_reflection_is_not_the_best(measured):
    band, simulated, hand = measured
    flow, fhigh = BANDS[band]
    sweep = numpy.arange(flow, fhigh + 0.5e6, 1e6)
    best = min(db(s_parameters(frequency)["s11"]) for frequency in sweep)
    assert simulated["s11_db"] > best + 3


def test_peak_at_the_resonance(measured):
    _, simulated, hand = measured
    assert simulated["peak_ghz"] == pytest.approx(hand["peak_ghz"], abs=1e-3)
    assert simulated["peak_ghz"] == pytest.approx(2.0, abs=1e-3)

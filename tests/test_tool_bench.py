import importlib.util
import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tool.sp"
SCRIPT = ROOT / "benches" / "tool_error.py"

specification = importlib.util.spec_from_file_location("tool_error", SCRIPT)
tool_error = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tool_error)

# known network: a shunt resistor on port 1, then a series RLC to port 2
RSOURCE = 50.0
RLOAD = 50.0
RSHUNT = 1000.0
RSERIES = 50.0
LSERIES = 20e-9
CSERIES = 0.25e-12
FCENTRE = 2.0e9
SWEEP_STEP = 1e6

# predictions that the deck only echoes back, distinct from every simulated figure
REZIN_PREDICTED = 44.0
F0_PREDICTED = 2.1e9


def series_impedance(frequency):
    omega = 2 * math.pi * frequency
    return RSERIES + 1j * (omega * LSERIES - 1 / (omega * CSERIES))


def input_impedance(frequency):
    through = series_impedance(frequency) + RLOAD
    return RSHUNT * through / (RSHUNT + through)


def hand_gain_db(frequency):
    zin = input_impedance(frequency)
    transmission = 2 * zin / (zin + RSOURCE) * RLOAD / (series_impedance(frequency) + RLOAD)
    return 20 * math.log10(abs(transmission))


def hand_rezin():
    return input_impedance(FCENTRE).real


def hand_f0():
    return 1 / (2 * math.pi * math.sqrt(LSERIES * CSERIES))


def bench_lines():
    """The .csparam lines and the .control lines from the sweep through the echoes, as the bench has them."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    csparams = [line for line in lines if line.lower().startswith(".csparam")]
    start = lines.index(".control")
    end = lines.index(".endc", start)
    control = lines[start + 1:end]
    sweep = next(index for index, line in enumerate(control) if line.startswith(("let points", "sp ")))
    last_echo = max(index for index, line in enumerate(control) if line.startswith("echo"))
    return csparams, control[sweep:last_echo + 1]


def deck():
    csparams, measurements = bench_lines()
    return "\n".join([
        "tool bench measurements on a series RLC of known resonance",
        f".param rsource={RSOURCE} rload={RLOAD}",
        f".param flow=1.5g fhigh=3g fcentre={FCENTRE} fsweep_low=1.5g fsweep_high=3g",
        f".param rezin_predicted={REZIN_PREDICTED} f0_predicted={F0_PREDICTED}",
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 {rsource}",
        f"rshunt in 0 {RSHUNT}",
        f"rseries in mid {RSERIES}",
        f"lseries mid top {LSERIES}",
        f"cseries top out {CSERIES}",
        "vport2 out 0 dc 0 ac 0 portnum 2 z0 {rload}",
        *csparams,
        ".control",
        "set num_threads=1",
        *measurements,
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def echoed(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("tool_bench")
    (folder / "tool.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "tool.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tool_error.figures(result.stdout)


def test_hand_figures_tell_the_senses_apart():
    inverted = RSOURCE**2 / input_impedance(FCENTRE)
    assert abs(inverted.real - hand_rezin()) > 50

    sweep = [1.5e9 + index * SWEEP_STEP for index in range(1501)]
    assert max(sweep, key=hand_gain_db) == pytest.approx(hand_f0(), abs=SWEEP_STEP / 2)
    assert abs(min(sweep, key=hand_gain_db) - hand_f0()) > 0.5e9


def test_rezin_at_the_centre(echoed):
    assert echoed["rezin_sim_ohm"] == pytest.approx(hand_rezin(), rel=1e-4)


def test_f0_at_the_gain_peak(echoed):
    assert echoed["f0_sim_ghz"] * 1e9 == pytest.approx(hand_f0(), abs=SWEEP_STEP / 2)


def test_predictions_are_echoed(echoed):
    assert echoed["rezin_predicted_ohm"] == pytest.approx(REZIN_PREDICTED, rel=1e-6)
    assert echoed["f0_predicted_ghz"] * 1e9 == pytest.approx(F0_PREDICTED, rel=1e-6)

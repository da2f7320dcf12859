import math
import shutil
import subprocess

import pytest

from cestune.refine import simulation
from cestune.sizing import characterise

# resistive tee between a 50 ohm source and a 100 ohm load, asymmetric so that S11 and S22 differ
RSOURCE = 50.0
RLOAD = 100.0
RINPUT = 20.0
RSHUNT = 100.0
ROUTPUT = 30.0
FLOW = 1.9e9
FHIGH = 2.1e9
FCENTRE = 2.0e9


def parallel(first, second):
    return first * second / (first + second)


def hand_zin():
    return RINPUT + parallel(RSHUNT, ROUTPUT + RLOAD)


def hand_zout():
    return ROUTPUT + parallel(RSHUNT, RINPUT + RSOURCE)


def hand_s11():
    return (hand_zin() - RSOURCE) / (hand_zin() + RSOURCE)


def hand_s22():
    return (hand_zout() - RLOAD) / (hand_zout() + RLOAD)


def hand_v2():
    """Load voltage for an EMF of 1 V behind RSOURCE."""
    middle = parallel(RSHUNT, ROUTPUT + RLOAD) / (RSOURCE + hand_zin())
    return middle * RLOAD / (ROUTPUT + RLOAD)


def hand_s21():
    return 2 * hand_v2() * math.sqrt(RSOURCE / RLOAD)


def db(value):
    return 20 * math.log10(abs(value))


def control_lines(text):
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index(".control")
    return lines[start + 1:lines.index(".endc", start)]


def bench_lines():
    lines = [line.strip() for line in simulation.BENCH.read_text().splitlines()]
    csparams = [line for line in lines if line.lower().startswith(".csparam")]
    control = control_lines(simulation.BENCH.read_text())
    sweep = next(index for index, line in enumerate(control) if line.startswith(("let points", "sp ")))
    last_echo = max(index for index, line in enumerate(control) if line.startswith("echo"))
    return csparams, control[sweep:last_echo + 1]


def circuit(title):
    """The tee as the bench's xdut, with the tank and stage-one nodes that refine's lines read."""
    return [
        title,
        f".param rsource={RSOURCE} rload={RLOAD}",
        f".param flow={FLOW} fhigh={FHIGH} fcentre={FCENTRE} fsweep_low=1.5g fsweep_high=3g",
        ".param rezin_predicted=44 f0_predicted=2.1g",
        ".subckt stageone a",
        "ebase b1 0 a 0 1",
        "rbase b1 0 1k",
        ".ends",
        ".subckt tee p q",
        "xstageone p stageone",
        f"rinput p t1 {RINPUT}",
        f"rshunt t1 0 {RSHUNT}",
        f"routputa t1 t2 {ROUTPUT / 2}",
        f"routputb t2 q {ROUTPUT / 2}",
        ".ends",
        "xdut package rfout tee",
        "vport1 package 0 dc 0 ac 1 portnum 1 z0 {rsource}",
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 {rload}",
    ]


def run(folder, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir()
    (folder / "tee.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "tee.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tee.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return characterise.values(result.stdout)


@pytest.fixture(scope="module")
def refined(tmp_path_factory):
    csparams, _ = bench_lines()
    text = "\n".join(circuit("refine measures on a resistive tee") + csparams) + "\n" + simulation.MEASURES
    return run(tmp_path_factory.mktemp("ports") / "refine", text)


@pytest.fixture(scope="module")
def benched(tmp_path_factory):
    csparams, measurements = bench_lines()
    extra = [
        "let outreflection = db(s_2_2)",
        "meas sp s21_centre_db find gain at=$&fcentre",
        "meas sp s22_centre_db find outreflection at=$&fcentre",
        'echo "s21_centre_db = $&s21_centre_db"',
        'echo "s22_centre_db = $&s22_centre_db"',
    ]
    text = "\n".join(circuit("tool bench measures on a resistive tee") + csparams
                     + [".control", "set num_threads=1", *measurements, *extra, ".endc", ".end", ""])
    return run(tmp_path_factory.mktemp("ports") / "bench", text)


def test_hand_figures_of_the_tee():
    assert hand_zin() == pytest.approx(76.5217, abs=1e-4)
    assert hand_zout() == pytest.approx(71.1765, abs=1e-4)
    assert db(hand_s21()) == pytest.approx(-6.2675, abs=1e-4)
    assert db(hand_s22()) == pytest.approx(-15.4739, abs=1e-4)
    assert db(hand_s11()) == pytest.approx(-13.5713, abs=1e-4)


def test_hand_figures_tell_the_mistakes_apart():
    # every mistake moves a figure well past the 0.05 dB of the runs: the port factor left out or upside down,
    # S11 read for S22, or S22 inverted
    assert abs(db(2 * hand_v2()) - db(hand_s21())) > 3.0
    assert abs(db(2 * hand_v2() * math.sqrt(RLOAD / RSOURCE)) - db(hand_s21())) > 6.0
    assert abs(db(hand_s11()) - db(hand_s22())) > 1.5
    assert abs(db(1 / hand_s22()) - db(hand_s22())) > 30


def test_refine_s21_against_the_hand_figure(refined):
    assert refined["s21_peak_db"] == pytest.approx(db(hand_s21()), abs=0.05)


@pytest.mark.parametrize("name", ["s22_low_db", "s22_high_db"])
def test_refine_s22_against_the_hand_figure(refined, name):
    assert refined[name] == pytest.approx(db(hand_s22()), abs=0.05)


@pytest.mark.parametrize("name", ["s11_low_db", "s11_high_db"])
def test_refine_s11_against_the_hand_figure(refined, name):
    assert refined[name] == pytest.approx(db(hand_s11()), abs=0.05)


def test_refine_input_resistance_against_the_hand_figure(refined):
    assert refined["rezin_ohm"] == pytest.approx(hand_zin(), rel=1e-4)


def test_sp_s21_against_the_hand_figure(benched):
    assert benched["s21_centre_db"] == pytest.approx(db(hand_s21()), abs=0.05)


def test_sp_s22_against_the_hand_figure(benched):
    assert benched["s22_centre_db"] == pytest.approx(db(hand_s22()), abs=0.05)


def test_bench_input_resistance_against_the_hand_figure(benched):
    assert benched["rezin_sim_ohm"] == pytest.approx(hand_zin(), rel=1e-4)

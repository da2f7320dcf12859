import importlib.util
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

from bench_runs import bench_script, printed, run_ngspice, run_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BENCH = BENCHES / "noise.sp"
SCRIPT = BENCHES / "noise_figures.py"
CASES = pathlib.Path(__file__).parent / "cases" / "noise"

noise_figures = bench_script("noise_figures")

RSOURCE = 50.0
BAND_HZ = (1e9, 3e9)
POINTS = 101
T0 = 290.0
KELVIN = 273.15


def bench_lines():
    """The source and load lines, the .csparam lines and the last .control block of the bench."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    circuit = [line for line in lines if line.split()[:1] in (["vsource"], ["rs"], ["rload"])]
    csparams = [line for line in lines if line.lower().startswith(".csparam")]
    start = len(lines) - 1 - lines[::-1].index(".control")
    end = lines.index(".endc", start)
    return circuit, csparams, lines[start:end + 1]


def deck(case, celsius):
    circuit, csparams, control = bench_lines()
    return "\n".join([
        f"noise bench measurements on {case}",
        f".param rsource={RSOURCE} rload=50 flow={BAND_HZ[0]} fhigh={BAND_HZ[1]}",
        f".temp {celsius}",
        *circuit,
        f".include {CASES / case}",
        *csparams,
        ".csparam flow={flow}",
        ".csparam fhigh={fhigh}",
        *control,
        ".end",
        "",
    ])


def run_bench(folder, case, celsius):
    run_ngspice(folder, "noise.sp", deck(case, celsius))
    return run_script(SCRIPT, folder)


def pad_factor(loss, celsius):
    """Noise factor of a matched attenuator of power loss `loss` at its own temperature, from a source at 290 K."""
    return 1 + (loss - 1) * (celsius + KELVIN) / T0


def pi_pad_loss(shunt, series):
    """Power loss of a symmetric pi attenuator between 50 ohm terminations."""
    load_side = shunt * RSOURCE / (shunt + RSOURCE)
    through = series + load_side
    input_side = shunt * through / (shunt + through)
    transfer = input_side / (RSOURCE + input_side) * load_side / through
    return 1 / (4 * transfer**2)


def shunt_factor(resistance, reactance, celsius):
    """Noise factor of a line with a series R and X branch across it: 1 + R Rs / |Z|^2, R at its own temperature."""
    return 1 + resistance * RSOURCE / (resistance**2 + reactance**2) * (celsius + KELVIN) / T0


def band():
    step = (BAND_HZ[1] - BAND_HZ[0]) / (POINTS - 1)
    return [BAND_HZ[0] + index * step for index in range(POINTS)]


# attenuators through the bench lines

def test_pad_loss_from_its_resistors():
    assert pi_pad_loss(150, 37.5) == pytest.approx(4, rel=1e-12)


@pytest.mark.parametrize("celsius", [16.85, 27, 125, -40])
def test_pad_at_every_temperature(tmp_path, celsius):
    found = run_bench(tmp_path, "pad_6db.cir", celsius)
    assert found["nf_db"] == pytest.approx(10 * math.log10(pad_factor(4, celsius)), abs=1e-4)


def test_source_is_held_at_290_kelvin(tmp_path):
    held = 10 * math.log10(pad_factor(4, 125))
    unheld = 10 * math.log10(pad_factor(4, 125) + (125 + KELVIN) / T0 - 1)
    assert unheld - held > 0.2
    assert run_bench(tmp_path, "pad_6db.cir", 125)["nf_db"] == pytest.approx(held, abs=1e-4)


def test_pad_just_past_the_limit(tmp_path):
    found = run_bench(tmp_path, "pad_past_limit.cir", 16.85)
    loss_db = 10 * math.log10(pi_pad_loss(291.4498241, 17.67583811))
    assert loss_db == pytest.approx(3.01, abs=1e-6)
    assert found["nf_db"] == pytest.approx(loss_db, abs=1e-4)
    assert found["nf_db"] > 3.0


# worst point of a noise figure that rises or falls over the band

def test_worst_at_the_top_of_a_rising_figure(tmp_path):
    found = run_bench(tmp_path, "shunt_rc.cir", 27)
    factors = [shunt_factor(50, -1 / (2 * math.pi * f * 1e-12), 27) for f in band()]
    assert factors[-1] > factors[0]
    assert found["nf_db"] == pytest.approx(10 * math.log10(max(factors)), abs=1e-4)
    assert found["nf_worst_ghz"] == pytest.approx(BAND_HZ[1] / 1e9)


def test_worst_at_the_bottom_of_a_falling_figure(tmp_path):
    found = run_bench(tmp_path, "shunt_rl.cir", 27)
    factors = [shunt_factor(50, 2 * math.pi * f * 5e-9, 27) for f in band()]
    assert factors[0] > factors[-1]
    assert found["nf_db"] == pytest.approx(10 * math.log10(max(factors)), abs=1e-4)
    assert found["nf_worst_ghz"] == pytest.approx(BAND_HZ[0] / 1e9)


# the post script on written spectra

def run_post(folder, case, capsys):
    if case is not None:
        shutil.copy(CASES / case, folder / noise_figures.SPECTRUM)
    status = noise_figures.main("noise_figures", noise_figures.figures, [str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("case, worst, frequency", [
    ("spectrum_rising.txt", 2.75, 3.0),
    ("spectrum_falling.txt", 2.75, 1.0),
])
def test_post_picks_the_worst_in_either_order(tmp_path, capsys, case, worst, frequency):
    status, out, _ = run_post(tmp_path, case, capsys)
    assert status == 0
    assert printed(out) == {"nf_db": worst, "nf_worst_ghz": frequency}


@pytest.mark.parametrize("case, words", [
    (None, "noise_figure.txt was not written"),
    ("spectrum_empty.txt", "is empty"),
    ("spectrum_garbled.txt", "nf on line 3 of noise_figure.txt is not a number: 'abc'"),
    ("spectrum_nan.txt", "nf on line 3 of noise_figure.txt is not finite"),
    ("spectrum_other_column.txt", "has the columns frequency inoise_spectrum, not frequency nf"),
    ("spectrum_complex.txt", "has the columns frequency nf nf, not frequency nf"),
    ("spectrum_one_point.txt", "holds 1 points, too few for a sweep"),
    ("spectrum_short_line.txt", "line 3 of noise_figure.txt has 1 fields, not 2"),
    ("spectrum_unsorted.txt", "the frequency column of noise_figure.txt does not rise"),
])
def test_post_refuses_bad_output_in_one_line(tmp_path, capsys, case, words):
    status, out, err = run_post(tmp_path, case, capsys)
    assert status != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert words in err


def test_post_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise_figures.main("noise_figures", noise_figures.figures, []) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_as_a_command_fails_on_a_missing_spectrum(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "noise_figure.txt was not written" in result.stderr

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
BENCH = BENCHES / "stability.sp"
PACKAGE = BENCHES / "package_wideband.inc"
SCRIPT = BENCHES / "stability_figures.py"
CASES = pathlib.Path(__file__).parent / "cases" / "stability"

stability_figures = bench_script("stability_figures")

RPORT = 50.0


def bench_lines():
    """The port lines and the last .control block of the bench."""
    lines = [line.strip() for line in BENCH.read_text().splitlines()]
    ports = [line for line in lines if line.startswith("vport")]
    start = len(lines) - 1 - lines[::-1].index(".control")
    end = lines.index(".endc", start)
    return ports, lines[start:end + 1]


def deck(case):
    ports, control = bench_lines()
    return "\n".join([
        f"stability bench measurements on {case}",
        f".param rsource={RPORT} rload={RPORT}",
        *ports,
        f".include {CASES / case}",
        *control,
        ".end",
        "",
    ])


def run_bench(folder, case):
    run_ngspice(folder, "stability.sp", deck(case))
    return run_script(SCRIPT, folder)


def pi_pad_loss(shunt, series):
    """Power loss of a symmetric pi attenuator between 50 ohm terminations."""
    load_side = shunt * RPORT / (shunt + RPORT)
    through = series + load_side
    input_side = shunt * through / (shunt + through)
    transfer = input_side / (RPORT + input_side) * load_side / through
    return 1 / (4 * transfer**2)


# wideband package Lg

LG = 7.4e-9
LG_Q = 40
FCENTRE = 1.92e9


def package_deck():
    return "\n".join([
        "impedance of the wideband package Lg",
        f".param lg={LG} lg_q={LG_Q} cpad=80f fcentre={FCENTRE}",
        f".include {PACKAGE}",
        "iprobe 0 package dc 0 ac 1",
        "vshort rfin 0 dc 0",
        ".control",
        "set num_threads=1",
        "ac dec 100 50meg 25g",
        "let resistance = real(v(package))",
        "let reactance = imag(v(package))",
        "set wr_singlescale",
        "wrdata package_impedance.txt resistance reactance",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def package_impedance(tmp_path_factory):
    folder = tmp_path_factory.mktemp("package_wideband")
    run_ngspice(folder, "package.sp", package_deck())
    rows = (folder / "package_impedance.txt").read_text().split("\n")
    return [tuple(float(field) for field in row.split()) for row in rows if row.strip()]


def test_package_loss_follows_the_square_root_of_frequency(package_impedance):
    loss_at_centre = 2 * math.pi * FCENTRE * LG / LG_Q
    inside = [(f, r) for f, r, _ in package_impedance if 0.03 * FCENTRE <= f <= 12 * FCENTRE]
    assert len(inside) > 200
    for frequency, resistance in inside:
        assert resistance == pytest.approx(loss_at_centre * math.sqrt(frequency / FCENTRE), rel=0.06)


def test_package_reads_lg_and_its_q_at_the_centre(tmp_path):
    text = package_deck().replace("ac dec 100 50meg 25g", f"ac lin 1 {FCENTRE} {FCENTRE}")
    run_ngspice(tmp_path, "package.sp", text)
    frequency, resistance, reactance = map(float, (tmp_path / "package_impedance.txt").read_text().split())
    assert frequency == pytest.approx(FCENTRE)
    assert reactance == pytest.approx(2 * math.pi * FCENTRE * LG, rel=1e-3)
    assert reactance / resistance == pytest.approx(LG_Q, rel=0.01)


# two-ports of known mu through the bench lines

def test_matched_pad_behind_a_shunt_capacitor(tmp_path):
    found = run_bench(tmp_path, "pad_6db.cir")
    assert pi_pad_loss(150, 37.5) == pytest.approx(4, rel=1e-12)
    # a lossless element at port 1 leaves mu at the pad's power loss
    assert found["mu_min"] == pytest.approx(4, abs=1e-5)
    assert found["mu_low_min"] == pytest.approx(4, abs=1e-5)
    susceptance_ratio = 2 * math.pi * 20e9 * 0.2e-12 * RPORT
    assert found["rezin_high_min_ohm"] == pytest.approx(RPORT / (1 + susceptance_ratio**2), rel=1e-5)
    assert found["rezin_high_min_ghz"] == pytest.approx(20)


def test_series_resistor(tmp_path):
    found = run_bench(tmp_path, "series_resistor.cir")
    assert found["mu_min"] == pytest.approx(1, abs=1e-5)
    assert found["rezin_high_min_ohm"] == pytest.approx(30 + RPORT, rel=1e-5)


@pytest.mark.parametrize("case, shunt, series", [
    ("pad_mu_below_limit.cir", 4107.407376, 1.217493318),
    ("pad_mu_above_limit.cir", 4091.404931, 1.222256640),
])
def test_either_side_of_the_limit(tmp_path, case, shunt, series):
    loss = pi_pad_loss(shunt, series)
    assert abs(loss - 1.05) == pytest.approx(1e-4, rel=1e-4)
    found = run_bench(tmp_path, case)
    assert found["mu_min"] == pytest.approx(loss, abs=1e-6)
    assert (found["mu_min"] >= 1.05) == (loss > 1.05)


# the post script on written sweeps

def run_post(folder, capsys, mu="mu_rising.txt", rezin="rezin_dip.txt"):
    for case, name in ((mu, stability_figures.MU), (rezin, stability_figures.REZIN)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    status = stability_figures.main("stability_figures", stability_figures.figures, [str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("case, least, frequency, least_low", [
    ("mu_rising.txt", 1.01, 0.1, 1.01),
    ("mu_falling.txt", 1.01, 20, 1.6),
    ("mu_window.txt", -1.1, 12, 1.08),
])
def test_post_picks_the_least_mu(tmp_path, capsys, case, least, frequency, least_low):
    status, out, _ = run_post(tmp_path, capsys, mu=case)
    assert status == 0
    found = printed(out)
    assert (found["mu_min"], found["mu_min_ghz"], found["mu_low_min"]) == (least, frequency, least_low)


@pytest.mark.parametrize("case, least, frequency", [
    ("rezin_dip.txt", -7.4, 14),
    ("rezin_rising.txt", -3, 10),
    ("rezin_falling.txt", -3, 20),
])
def test_post_picks_the_least_rezin_above_10_ghz(tmp_path, capsys, case, least, frequency):
    status, out, _ = run_post(tmp_path, capsys, rezin=case)
    assert status == 0
    found = printed(out)
    assert (found["rezin_high_min_ohm"], found["rezin_high_min_ghz"]) == (least, frequency)


@pytest.mark.parametrize("mu, rezin, words", [
    (None, "rezin_dip.txt", "stability_mu.txt was not written"),
    ("mu_rising.txt", None, "stability_rezin.txt was not written"),
    ("mu_empty.txt", "rezin_dip.txt", "stability_mu.txt is empty"),
    ("mu_garbled.txt", "rezin_dip.txt", "mu on line 3 of stability_mu.txt is not a number: '1,2'"),
    ("mu_nan.txt", "rezin_dip.txt", "mu on line 3 of stability_mu.txt is not finite"),
    ("mu_other_column.txt", "rezin_dip.txt", "has the columns frequency s11mag, not frequency mu"),
    ("mu_short.txt", "rezin_dip.txt", "mu is swept from 0.1 to 15 GHz, short of 0.1 to 20 GHz"),
    ("mu_late.txt", "rezin_dip.txt", "mu is swept from 0.2 to 20 GHz, short of 0.1 to 20 GHz"),
    ("mu_rising.txt", "rezin_short.txt", "rezin is swept from 11 to 20 GHz, short of 10 to 20 GHz"),
    ("mu_rising.txt", "rezin_garbled.txt", "rezin on line 3 of stability_rezin.txt is not a number: 'two'"),
])
def test_post_refuses_bad_output_in_one_line(tmp_path, capsys, mu, rezin, words):
    status, out, err = run_post(tmp_path, capsys, mu=mu, rezin=rezin)
    assert status != 0
    assert out == ""
    assert len(err.strip().splitlines()) == 1
    assert words in err


def test_post_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability_figures.main("stability_figures", stability_figures.figures, []) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_reads_the_signoff_folder(monkeypatch, tmp_path):
    shutil.copy(CASES / "mu_falling.txt", tmp_path / stability_figures.MU)
    shutil.copy(CASES / "rezin_rising.txt", tmp_path / stability_figures.REZIN)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["mu_min_ghz"] == 20

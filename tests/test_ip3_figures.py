import contextlib
import importlib.util
import io
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bench_runs import bench_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ip3.sp"
SCRIPT = ROOT / "benches" / "ip3_figures.py"
CASES = ROOT / "tests" / "cases" / "ip3"

ip3_figures = bench_script("ip3_figures")

# the bench's grid at the WCDMA centre, with one spacing period in the window
RSOURCE = 50.0
SPACING = 2.045e9 / 102.5
FONE = 102 * SPACING
FTWO = 103 * SPACING
WINDOW = 1 / SPACING
SETTLE = 10e-9
STEP = 8e-12
LOW_DBM = -40.0
HIGH_DBM = -34.0

# cubic y = A1 x + A3 x^3 of the source voltage, with its intercept at -10 dBm
A1 = 5.0
A3 = -A1 * 4 / 3 / (8 * RSOURCE * 1e-3 * 10 ** (-10 / 10))
# the cubic's IM3 per peak cubed, 3/4 |A3|
PRODUCT = 0.75 * abs(A3)


def amplitude(level_dbm):
    """Peak voltage of a source whose available power into RSOURCE is level_dbm."""
    return math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (level_dbm / 10))


def level_dbm(peak):
    return 10 * math.log10(peak**2 / (8 * RSOURCE) / 1e-3)


def cubic_intercept_dbm(a1, a3):
    return level_dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def cubic_estimate_dbm(a1, a3, peak):
    """The intercept that two tones of this peak read, with each tone compressed by 9/4 a3 peak^3."""
    tone = abs(a1 * peak + 9 / 4 * a3 * peak**3)
    product = abs(3 / 4 * a3 * peak**3)
    return level_dbm(peak) + 10 * math.log10(tone / product)


def sample_times():
    """An uneven time grid as ngspice leaves it, from two steps before the window to its end."""
    count = round((WINDOW + 2 * STEP) / STEP)
    times = np.linspace(SETTLE - 2 * STEP, SETTLE + WINDOW, count + 1)
    times[1:-1] += 0.3 * STEP * np.sin(np.arange(1, count))
    return times


def source(times, peak):
    return peak * (np.sin(2 * np.pi * FONE * times) + np.sin(2 * np.pi * FTWO * times))


def write_tones(folder):
    lines = [f"fone_hz = {FONE:.12e}", f"ftwo_hz = {FTWO:.12e}", f"window_s = {WINDOW:.12e}",
             f"rsource_ohm = {RSOURCE:.12e}"]
    (folder / "ip3_tones.txt").write_text("\n".join(lines) + "\n")


def write_samples(path, times, source_column, output_column):
    lines = [" time                v(tones)            v(rfout)           "]
    lines += [f" {t:.12e} {s: .12e} {y: .12e} " for t, s, y in zip(times, source_column, output_column)]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, output, times=None, source_peak=None):
    """A run folder whose output column is output(times, peak) at each level."""
    folder.mkdir(parents=True, exist_ok=True)
    times = sample_times() if times is None else times
    write_tones(folder)
    for name, level in (("ip3_low.txt", LOW_DBM), ("ip3_high.txt", HIGH_DBM)):
        peak = amplitude(level)
        written = peak if source_peak is None else source_peak
        write_samples(folder / name, times, source(times, written), output(times, peak))
    return folder


def cubic(times, peak):
    drive = source(times, peak)
    return A1 * drive + A3 * drive**3


def products(lower, upper, slope=3.0):
    """A gain of A1 with IM3 products of lower * peak^slope and upper * peak^slope, pivoting at the low level."""
    pivot = amplitude(LOW_DBM)

    def output(times, peak):
        scale = pivot**3 * (peak / pivot) ** slope
        return (A1 * source(times, peak)
                + lower * scale * np.sin(2 * np.pi * (2 * FONE - FTWO) * times)
                + upper * scale * np.sin(2 * np.pi * (2 * FTWO - FONE) * times))

    return output


def product_intercept_dbm(coefficient):
    return 10 * math.log10(A1 / coefficient / (8 * RSOURCE) / 1e-3)


def run(folder):
    output, complaints = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(complaints):
        code = ip3_figures.main([str(folder)])
    return subprocess.CompletedProcess([], code, output.getvalue(), complaints.getvalue())


def run_program(environment, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, env=environment)


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return figures


def refused(result, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]
    assert "iip3_dbm" not in result.stdout


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("cubic"), cubic)


def test_the_cubic_reads_its_closed_form(cubic_run):
    result = run(cubic_run)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["iip3_dbm"] == pytest.approx(cubic_estimate_dbm(A1, A3, amplitude(LOW_DBM)), abs=0.005)
    assert figures["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(A1, A3), abs=0.02)
    assert cubic_intercept_dbm(A1, A3) == pytest.approx(-10, abs=1e-9)


def test_the_cubic_has_slope_three(cubic_run):
    assert printed(run(cubic_run))["im3_slope"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("lower, upper", [(2.0, 1.0), (1.0, 2.0)])
def test_the_worse_product_sets_the_intercept(tmp_path, lower, upper):
    figures = printed(run(write_run(tmp_path, products(lower * PRODUCT, upper * PRODUCT))))
    worse = product_intercept_dbm(max(lower, upper) * PRODUCT)
    better = product_intercept_dbm(min(lower, upper) * PRODUCT)
    assert better - worse == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert figures["iip3_dbm"] == pytest.approx(worse, abs=0.01)


@pytest.mark.parametrize("slope", [3.29, 2.71])
def test_a_slope_just_inside_gives_the_figure(tmp_path, slope):
    result = run(write_run(tmp_path, products(PRODUCT, PRODUCT, slope)))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["im3_slope"] == pytest.approx(slope, abs=1e-4)
    assert figures["iip3_dbm"] == pytest.approx(-10, abs=0.01)


@pytest.mark.parametrize("slope", [3.31, 2.69])
def test_a_slope_just_outside_fails(tmp_path, slope):
    result = run(write_run(tmp_path, products(PRODUCT, PRODUCT, slope)))
    refused(result, "slope", f"{slope:.4g}")
    assert printed(result)["im3_slope"] == pytest.approx(slope, abs=1e-4)


def test_the_folder_comes_from_signoff_dir(cubic_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(cubic_run))
    result = run_program(environment)
    assert result.returncode == 0, result.stderr
    assert printed(result)["iip3_dbm"] == printed(run(cubic_run))["iip3_dbm"]


def test_no_folder_is_refused():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_program(environment)
    assert result.returncode == 2
    assert "SIGNOFF_DIR" in result.stderr


def test_the_program_exits_non_zero_on_a_missing_file(tmp_path):
    result = run_program(dict(os.environ), str(tmp_path))
    refused(result, "ip3_tones.txt", "No such file")


@pytest.mark.parametrize("name, says", [("ip3_tones.txt", "No such file"), ("ip3_low.txt", "was not written"),
                                        ("ip3_high.txt", "was not written")])
def test_a_missing_file_fails(tmp_path, cubic_run, name, says):
    shutil.copytree(cubic_run, tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    refused(run(tmp_path / "run"), name, says)


@pytest.mark.parametrize("case, words", [
    ("samples_empty.txt", ["is empty"]),
    ("samples_header_alone.txt", ["0 points"]),
    ("samples_wrong_header.txt", ["has the columns", "v(package)"]),
    ("samples_text.txt", ["line 4", "not a number"]),
    ("samples_short_line.txt", ["line 4", "2 fields"]),
    ("samples_not_finite.txt", ["line 4", "not finite"]),
    ("samples_time_falls.txt", ["time column", "does not rise"]),
    ("samples_short_span.txt", ["less than the window"]),
])
@pytest.mark.parametrize("name", ["ip3_low.txt", "ip3_high.txt"])
def test_garbled_samples_fail(tmp_path, cubic_run, case, words, name):
    shutil.copytree(cubic_run, tmp_path / "run")
    shutil.copy(CASES / case, tmp_path / "run" / name)
    refused(run(tmp_path / "run"), name, *words)


@pytest.mark.parametrize("case, words", [
    ("tones_empty.txt", ["gives no fone_hz, ftwo_hz, window_s, rsource_ohm"]),
    ("tones_without_window.txt", ["gives no window_s"]),
    ("tones_text.txt", ["ftwo_hz is not a number"]),
    ("tones_negative.txt", ["rsource_ohm is not a positive number"]),
    ("tones_off_grid.txt", ["not a whole number"]),
    ("tones_swapped.txt", ["is not above fone_hz"]),
])
def test_garbled_tones_fail(tmp_path, cubic_run, case, words):
    shutil.copytree(cubic_run, tmp_path / "run")
    shutil.copy(CASES / case, tmp_path / "run" / "ip3_tones.txt")
    refused(run(tmp_path / "run"), "ip3_tones.txt", *words)


def test_a_file_that_is_not_text_fails(tmp_path, cubic_run):
    shutil.copytree(cubic_run, tmp_path / "run")
    (tmp_path / "run" / "ip3_high.txt").write_bytes(bytes(range(128, 256)))
    refused(run(tmp_path / "run"), "ip3_high.txt", "not text")


def test_a_source_without_tones_fails(tmp_path):
    refused(run(write_run(tmp_path, cubic, source_peak=0.0)), "ip3_low.txt", "carries no tone")


def test_a_coarse_step_fails(tmp_path):
    times = np.linspace(SETTLE - 2 * 100e-12, SETTLE + WINDOW, round(WINDOW / 100e-12) + 3)
    refused(run(write_run(tmp_path, cubic, times)), "ip3_low.txt", "too coarse")


def test_equal_levels_fail(tmp_path, cubic_run):
    shutil.copytree(cubic_run, tmp_path / "run")
    shutil.copy(tmp_path / "run" / "ip3_low.txt", tmp_path / "run" / "ip3_high.txt")
    refused(run(tmp_path / "run"), "high level", "low level")


def bench_sections():
    """The bench's lines from its tone parameters to its last .csparam, and its own .control block."""
    lines = BENCH.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".param spacing_limit"))
    last = max(index for index, line in enumerate(lines) if line.startswith(".csparam"))
    start = lines.index(".control")
    end = lines.index(".endc", start)
    return lines[first:last + 1], lines[start:end + 1]


def test_the_bench_reads_a_cubic_source_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    a1, a3 = 10.0, -4000.0
    circuit, control = bench_sections()
    deck = [
        "ip3 bench control block on a cubic B-source behind a matched input",
        ".param fcentre=2.045g rsource=50 rload=50",
        *circuit,
        "rinput package 0 {rsource}",
        f"bcubic rfout 0 v = {a1} * v(package) + {a3} * v(package) * v(package) * v(package)",
        *control,
        ".end",
    ]
    (tmp_path / "ip3.sp").write_text("\n".join(deck) + "\n")
    simulation = subprocess.run(["ngspice", "-b", "ip3.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    # The matched input halves the source voltage, so the cubic of the source voltage has a1 / 2 and a3 / 8.
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    peak = amplitude(LOW_DBM)
    assert figures["iip3_dbm"] == pytest.approx(cubic_estimate_dbm(a1 / 2, a3 / 8, peak), abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(cubic_intercept_dbm(a1 / 2, a3 / 8), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)

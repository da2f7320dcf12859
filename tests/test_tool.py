import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "tool"
SCRIPT = ROOT / "benches" / "tool_error.py"

specification = importlib.util.spec_from_file_location("tool_error", SCRIPT)
tool_error = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tool_error)


def test_error_of_equal_values_is_zero():
    assert tool_error.error_pct(50.0, 50.0) == 0.0


def test_error_is_relative_to_the_simulated_value():
    assert tool_error.error_pct(57.5, 50.0) == pytest.approx(15.0)
    assert tool_error.error_pct(42.5, 50.0) == pytest.approx(15.0)


@pytest.mark.parametrize("name", ["run_just_past_above.txt", "run_just_past_below.txt"])
def test_just_past_fifteen_percent(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed.keys() == {"rezin_error_pct", "f0_error_pct"}
    for value in printed.values():
        assert 15.0 < float(value) < 15.01


def test_unequal_values_in_both_orders():
    assert tool_error.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert tool_error.error_pct(1.0, 2.0) == pytest.approx(50.0)


@pytest.mark.parametrize("predicted, simulated", [
    (50.0, 0.0), (50.0, -44.0), (float("nan"), 44.0), (50.0, float("inf")), (None, 44.0), ("50", 44.0),
    (True, 44.0),
])
def test_bad_values_raise(predicted, simulated):
    with pytest.raises(tool_error.ToolError):
        tool_error.error_pct(predicted, simulated)


def test_errors_from_a_run():
    result = tool_error.errors((CASES / "run_good.txt").read_text())
    assert result["rezin_error_pct"] == pytest.approx(6.6 / 44 * 100)
    assert result["f0_error_pct"] == pytest.approx(0.29 / 2.21 * 100)


@pytest.mark.parametrize("name", ["run_missing.txt", "run_garbled.txt", "run_nan.txt", "run_twice.txt"])
def test_a_bad_run_raises(name):
    with pytest.raises(tool_error.ToolError):
        tool_error.errors((CASES / name).read_text())


def test_script_prints_the_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "run_good.txt")], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["rezin_error_pct = 15", "f0_error_pct = 13.1222"]


@pytest.mark.parametrize("name", ["run_missing.txt", "run_garbled.txt", "no_such_run.txt"])
def test_script_fails_on_a_bad_run(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "_error_pct" not in result.stdout


def test_script_fails_without_a_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tool_error.main([]) != 0

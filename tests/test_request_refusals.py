import pathlib
import subprocess
import sys

import pytest

from cestune.sizing import request

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
DEFAULT_TEXT = request.DEFAULT.read_text()

REFUSALS = [
    ("request_unknown_key.toml",
     "unknown key supply.rf_rail_budget_mA, the nearest known key is supply.rf_rail_budget_ma"),
    ("request_unknown_table.toml", "unknown table or key suply, the nearest known one is supply"),
    ("request_unknown_profile_key.toml",
     "unknown key profile.pcs1900.hihg_ghz, the nearest known key is profile.pcs1900.high_ghz"),
    ("request_band_above_tuning.toml", "band 1.85 to 2.4836 GHz lies outside the tuning range 1.85 to 2.4835 GHz"),
    ("request_band_below_tuning.toml", "band 1.8499 to 2.48 GHz lies outside the tuning range 1.85 to 2.4835 GHz"),
    ("request_vcc_1p2.toml", "supply.vcc_v = 1.2 V lies outside 1.467 to 1.781 V, the range that keeps it within "
                             "1.32 to 1.96 V at supply.vcc_tolerance = 0.1"),
    ("request_vcc_1p8.toml", "supply.vcc_v = 1.8 V lies outside 1.467 to 1.781 V"),
    ("request_vcc_5.toml", "supply.vcc_v = 5 V lies outside 1.467 to 1.781 V"),
    ("request_vcc_below_range.toml", "supply.vcc_v = 1.466 V lies outside 1.467 to 1.781 V"),
    ("request_vcc_above_range.toml", "supply.vcc_v = 1.782 V lies outside 1.467 to 1.781 V"),
    ("request_vcc_tolerance_wide.toml", "supply.vcc_tolerance = 0.2 spreads supply.vcc_v = 1.5 V over 1.2 to 1.8 V, "
                                        "wider than the 1.32 to 1.96 V allowed"),
    ("request_vbias_below_range.toml", "supply.vbias_v = 1.155 V lies outside 1.156 to 1.200 V, the range that "
                                       "keeps it within 1.04 to 1.32 V at supply.vbias_tolerance = 0.1"),
    ("request_vbias_above_range.toml", "supply.vbias_v = 1.201 V lies outside 1.156 to 1.200 V"),
    ("request_vbias_text.toml", "supply.vbias_v must be a number, not '1.2'"),
    ("request_missing_field.toml", "lacks supply.iref_ua"),
    ("request_inverted_band.toml", "band.low_ghz (2.48) must lie below band.high_ghz"),
    ("request_profile_above_band.toml", "profile.wlan band 2.4 to 2.4836 GHz lies outside the tuning range"),
    ("request_source_zero.toml", "ports.source_ohm must be positive"),
    ("request_garbled.toml", "is not valid TOML"),
    ("request_absent.toml", "does not exist"),
]


def snapshot(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


@pytest.fixture
def earlier_build(tmp_path):
    build = tmp_path / "build"
    for name, text in (("sizing/sizing.json", '{"input": {}}\n'), ("sizing/profiles.inc", "* earlier\n"),
                       ("netlist/lna.spice", "* earlier\n"), ("views/profile_table.csv", "# earlier\n")):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(text)
    return build


def cestune(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "cestune", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=600)


@pytest.mark.parametrize("case, text", REFUSALS)
def test_the_reader_refuses_the_case(case, text):
    with pytest.raises(request.RequestError) as caught:
        request.read(CASES / case)
    assert text in str(caught.value)
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("case, text", REFUSALS)
def test_size_refuses_the_case_in_one_line_and_keeps_the_build(earlier_build, case, text):
    before = snapshot(earlier_build)
    result = cestune("--build", earlier_build, "size", "--request", CASES / case)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert result.stderr.startswith("cestune size: design request ") and text in result.stderr
    assert "Traceback" not in result.stderr
    assert snapshot(earlier_build) == before


def test_a_refused_request_makes_no_build_folder(tmp_path):
    result = cestune("--build", tmp_path / "build", "size", "--request", CASES / "request_vcc_1p8.toml")
    assert result.returncode == 2
    assert not (tmp_path / "build").exists()


def test_a_budget_below_the_profiles_is_refused_after_sizing(earlier_build):
    before = snapshot(earlier_build)
    result = cestune("--build", earlier_build, "size", "--request", CASES / "request_budget_4ma.toml")
    assert result.returncode == 2
    # the progress lines of the sizing come first, the refusal is the last line
    assert "supply.rf_rail_budget_ma" in result.stderr.splitlines()[-1]
    assert "Traceback" not in result.stderr
    assert snapshot(earlier_build) == before


def test_a_current_outside_the_device_tables_is_refused(earlier_build, tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace("current_ma = 3.0", "current_ma = 0.05"))
    before = snapshot(earlier_build)
    result = cestune("--build", earlier_build, "size", "--request", path)
    assert result.returncode == 2
    assert result.stderr.splitlines()[-1] == (f"cestune size: design request {path} cannot be sized: "
                                              f"stage_one.current_ma = 0.05 mA is outside what Q1 can be sized for: "
                                              f"0.0125 mA per Nx 4 instance lies outside the table (0.08 to 2 mA)")
    assert snapshot(earlier_build) == before


@pytest.mark.parametrize("field, value, accepted", [
    ("vcc_v = 1.5", "vcc_v = 1.467", True),
    ("vcc_v = 1.5", "vcc_v = 1.4666", False),
    ("vcc_v = 1.5", "vcc_v = 1.7818", True),
    ("vcc_v = 1.5", "vcc_v = 1.782", False),
    ("vbias_v = 1.2", "vbias_v = 1.1556", True),
    ("vbias_v = 1.2", "vbias_v = 1.1555", False),
    ("vbias_v = 1.2", "vbias_v = 1.2", True),
    ("vbias_v = 1.2", "vbias_v = 1.2001", False),
])
def test_each_supply_bound_at_the_default_tolerance(tmp_path, field, value, accepted):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(field, value))
    if accepted:
        request.read(path)
    else:
        with pytest.raises(request.RequestError, match=value.split(" =")[0]):
            request.read(path)


@pytest.mark.parametrize("tolerance, low, high", [(0.05, 1.32 / 0.95, 1.96 / 1.05), (0.15, 1.32 / 0.85, 1.96 / 1.15)])
def test_the_vcc_range_follows_the_tolerance(tmp_path, tolerance, low, high):
    for vcc, accepted in ((low * 1.0001, True), (low * 0.9999, False), (high * 0.9999, True), (high * 1.0001, False)):
        path = tmp_path / "request.toml"
        path.write_text(DEFAULT_TEXT.replace("vcc_v = 1.5", f"vcc_v = {vcc:.6f}")
                        .replace("vcc_tolerance = 0.1", f"vcc_tolerance = {tolerance}"))
        if accepted:
            request.read(path)
        else:
            with pytest.raises(request.RequestError, match="supply.vcc_v"):
                request.read(path)


@pytest.mark.parametrize("case", ["request_supplies_at_lower_bounds.toml", "request_supplies_at_upper_bounds.toml"])
def test_supplies_just_inside_the_bounds_size(tmp_path, case):
    result = cestune("--build", tmp_path / "build", "size", "--request", CASES / case)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "sizing" / "sizing.json").is_file()

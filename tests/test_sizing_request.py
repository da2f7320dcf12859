import pathlib

import pytest

from cestune import sizing
from cestune.sizing import request

CASES = pathlib.Path(__file__).parent / "cases"
DEFAULT_TEXT = request.DEFAULT.read_text()


def test_default_request():
    demand = request.read(None)
    assert (demand.low_ghz, demand.high_ghz) == (1.85, 2.48)
    assert demand.centre_ghz == pytest.approx(2.165)
    assert demand.source_ohm == 50.0 and demand.load_ohm == 50.0
    assert demand.vcc_v == 1.5 and demand.vbias_v == 1.2
    assert demand.rf_rail_budget_ma == 8.0 and demand.stage_current_ma == 3.0
    assert (demand.vcc_min_v, demand.vcc_max_v) == pytest.approx((1.35, 1.65))


@pytest.mark.parametrize("case, message", [
    ("sizing_request_missing_field.toml", "supply.rf_rail_budget_ma"),
    ("sizing_request_garbled.toml", "not valid TOML"),
    ("sizing_request_inverted_band.toml", "band.low_ghz"),
    ("sizing_request_absent.toml", "does not exist"),
])
def test_bad_request_raises(case, message):
    with pytest.raises(request.RequestError, match=message):
        request.read(CASES / case)


@pytest.mark.parametrize("old, new, message", [
    ("current_ma = 3.0", 'current_ma = "3.0"', "stage_one.current_ma must be a number"),
    ("current_ma = 3.0", "current_ma = -3.0", "stage_one.current_ma must be positive"),
    ("current_ma = 3.0", "current_ma = 8.5", "exceeds supply.rf_rail_budget_ma"),
    ("vcc_tolerance = 0.1", "vcc_tolerance = 0.6", "vcc_tolerance"),
    ("[stage_one]\ncurrent_ma = 3.0", "", "no \\[stage_one\\] table"),
    ("high_ghz = 2.48", "high_ghz = 1.85", "band.low_ghz"),
    ("source_ohm = 50.0", "source_ohm = true", "ports.source_ohm must be a number"),
])
def test_bad_field_raises(tmp_path, old, new, message):
    assert old in DEFAULT_TEXT
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, new))
    with pytest.raises(request.RequestError, match=message):
        request.read(path)


@pytest.mark.parametrize("old, new, accepted", [
    ("vcc_tolerance = 0.1", "vcc_tolerance = 0.499", True),
    ("vcc_tolerance = 0.1", "vcc_tolerance = 0.5", False),
    ("current_ma = 3.0", "current_ma = 7.99", True),
    ("current_ma = 3.0", "current_ma = 8.0", False),
])
def test_limits_of_the_request(tmp_path, old, new, accepted):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, new))
    if accepted:
        request.read(path)
    else:
        with pytest.raises(request.RequestError):
            request.read(path)


def test_band_just_open_is_read(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace("high_ghz = 2.48", "high_ghz = 1.8501"))
    assert request.read(path).high_ghz == 1.8501


@pytest.mark.parametrize("case", ["sizing_request_missing_field.toml", "sizing_request_garbled.toml",
                                  "sizing_request_inverted_band.toml"])
def test_bad_request_writes_nothing(tmp_path, case):
    with pytest.raises(request.RequestError):
        sizing.run(tmp_path / "build", CASES / case)
    assert not (tmp_path / "build").exists()

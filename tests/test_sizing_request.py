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
    ("[stage_one]\ncurrent_ma = 3.0", "[stage_one]", "lacks stage_one.current_ma"),
    ("high_ghz = 2.48\n", "high_ghz = 1.85\n", "band.low_ghz"),
    ("source_ohm = 50.0", "source_ohm = true", "ports.source_ohm must be a number"),
])
def test_bad_field_raises(tmp_path, old, new, message):
    assert old in DEFAULT_TEXT
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, new))
    with pytest.raises(request.RequestError, match=message):
        request.read(path)


@pytest.mark.parametrize("old, new, accepted", [
    ("vcc_tolerance = 0.1", "vcc_tolerance = 0.119", True),
    ("vcc_tolerance = 0.1", "vcc_tolerance = 0.121", False),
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
    path.write_text(DEFAULT_TEXT.replace("high_ghz = 2.48\n", "high_ghz = 1.8501\n"))
    assert request.read(path).high_ghz == 1.8501


@pytest.mark.parametrize("case", ["sizing_request_missing_field.toml", "sizing_request_garbled.toml",
                                  "sizing_request_inverted_band.toml"])
def test_bad_request_writes_nothing(tmp_path, case):
    with pytest.raises(request.RequestError):
        sizing.run(tmp_path / "build", CASES / case)
    assert not (tmp_path / "build").exists()


FIXTURES = pathlib.Path(__file__).parent / "fixtures"
# the reference names the first standard GSM; the project calls the same band PCS1900
STANDARD_NAMES = {"GSM": "pcs1900", "WCDMA": "wcdma", "Bluetooth": "bluetooth", "WLAN": "wlan"}


def table_one_bands():
    bands = {}
    for line in (FIXTURES / "reference_table1.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] in STANDARD_NAMES:
            low, high = words[1].split("-")
            bands[STANDARD_NAMES[words[0]]] = [float(low), float(high)]
    return bands


def test_table_one_fixture_holds_four_standards():
    assert list(table_one_bands()) == ["pcs1900", "wcdma", "bluetooth", "wlan"]


def test_default_profiles_follow_table_one():
    demand = request.read(None)
    assert {profile.name: profile.band_ghz for profile in demand.profiles} == table_one_bands()
    assert [profile.index for profile in demand.profiles] == [0, 1, 2, 3]
    assert [profile.name for profile in demand.profiles] == ["pcs1900", "wcdma", "bluetooth", "wlan"]


def test_default_supplies_and_reference():
    demand = request.read(None)
    assert demand.iref_ua == 10.0
    assert (demand.vbias_min_v, demand.vbias_max_v) == pytest.approx((1.08, 1.32))
    assert demand.profiles[1].centre_ghz == pytest.approx(2.045)


def test_echo_of_the_request():
    echo = request.read(None).echo()
    assert echo["band_ghz"] == [1.85, 2.48] and echo["tuning_ghz"] == [1.85, 2.4835]
    assert echo["iref_ua"] == 10.0
    assert echo["profiles"][2] == {"name": "bluetooth", "band_ghz": [2.4, 2.4835]}


@pytest.mark.parametrize("case, message", [
    ("request_missing_field.toml", "lacks supply.iref_ua"),
    ("request_missing_profile_field.toml", "lacks profile.wcdma.high_ghz"),
    ("request_inverted_band.toml", "band.low_ghz \\(2.48\\) must lie below band.high_ghz"),
    ("request_empty_band.toml", "band.low_ghz \\(1.85\\) must lie below band.high_ghz"),
    ("request_inverted_tuning.toml", "tuning.low_ghz \\(2.4835\\) must lie below tuning.high_ghz"),
    ("request_inverted_profile_band.toml", "profile.wcdma.low_ghz \\(2.17\\) must lie below"),
    ("request_empty_profile_band.toml", "profile.wcdma.low_ghz \\(2.17\\) must lie below"),
    ("request_profile_above_band.toml", "profile.wlan band 2.4 to 2.4836 GHz lies outside the tuning range"),
    ("request_profile_below_band.toml", "profile.pcs1900 band 1.8499 to 1.99 GHz lies outside"),
    ("request_source_zero.toml", "ports.source_ohm must be positive"),
    ("request_load_negative.toml", "ports.load_ohm must be positive"),
    ("request_garbled.toml", "not valid TOML"),
    ("request_absent.toml", "does not exist"),
])
def test_bad_request_case_raises(case, message):
    with pytest.raises(request.RequestError, match=message):
        request.read(CASES / case)


@pytest.mark.parametrize("case", [
    "request_missing_field.toml", "request_missing_profile_field.toml", "request_inverted_band.toml",
    "request_empty_band.toml", "request_inverted_tuning.toml", "request_inverted_profile_band.toml", "request_empty_profile_band.toml",
    "request_profile_above_band.toml", "request_profile_below_band.toml", "request_source_zero.toml",
    "request_load_negative.toml", "request_garbled.toml", "request_absent.toml",
])
def test_bad_request_case_writes_nothing(tmp_path, case):
    with pytest.raises(request.RequestError):
        sizing.run(tmp_path / "build", CASES / case)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("old, new, message", [
    ('name = "wlan"', 'name = "wcdma"', "'wcdma' is given twice"),
    ('name = "wlan"', 'name = "w lan"', "must be a plain word"),
    ('name = "wlan"\n', "", "profile\\[3\\].name"),
    ("iref_ua = 10.0", "iref_ua = 0", "supply.iref_ua must be positive"),
    ("vbias_tolerance = 0.1", "vbias_tolerance = 0.5", "supply.vbias_tolerance"),
    ("low_ghz = 1.92", "low_ghz = nan", "profile.wcdma.low_ghz must be a number"),
])
def test_bad_profile_field_raises(tmp_path, old, new, message):
    assert old in DEFAULT_TEXT
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, new))
    with pytest.raises(request.RequestError, match=message):
        request.read(path)


def test_no_profile_is_refused(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.split("[[profile]]")[0])
    with pytest.raises(request.RequestError, match="no \\[\\[profile\\]\\] table"):
        request.read(path)


def test_a_fifth_profile_is_refused(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT + '\n[[profile]]\nname = "spare"\nlow_ghz = 2.0\nhigh_ghz = 2.1\n')
    with pytest.raises(request.RequestError, match="5 profiles"):
        request.read(path)


@pytest.mark.parametrize("low, high, accepted", [
    ("1.85", "2.4835", True),
    ("1.8499", "2.4835", False),
    ("1.85", "2.4836", False),
    ("2.0", "2.0001", True),
])
def test_profile_band_at_the_tunable_edges(tmp_path, low, high, accepted):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace("low_ghz = 1.92\nhigh_ghz = 2.17", f"low_ghz = {low}\nhigh_ghz = {high}"))
    if accepted:
        assert request.read(path).profiles[1].band_ghz == [float(low), float(high)]
    else:
        with pytest.raises(request.RequestError, match="profile.wcdma band"):
            request.read(path)


def test_budget_case_writes_nothing(tmp_path):
    with pytest.raises(sizing.BudgetError, match="supply.rf_rail_budget_ma"):
        sizing.run(tmp_path / "build", CASES / "request_budget_4ma.toml")
    assert not (tmp_path / "build").exists()


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason=(
    "a listed miss: the budget of 5 mA refused the first schematic, but with the emitter spiral in stage two "
    "the default request sizes within it, so this case no longer reaches the refusal; the 4 mA case stands in"))
def test_budget_case_of_5_ma_is_refused(tmp_path):
    with pytest.raises(sizing.BudgetError, match="supply.rf_rail_budget_ma"):
        sizing.run(tmp_path / "build", CASES / "request_budget_low.toml")


def test_the_default_supplies_lie_within_the_kit_bounds():
    demand = request.read(None)
    assert request.VCC_LOWEST_V <= demand.vcc_min_v and demand.vcc_max_v <= request.VCC_HIGHEST_V
    assert request.VBIAS_LOWEST_V <= demand.vbias_min_v
    assert round(demand.vbias_max_v, 9) <= request.VBIAS_HIGHEST_V


@pytest.mark.parametrize("low, high, accepted", [
    ("1.85", "2.4835", True),
    ("1.85", "2.4836", False),
    ("1.8499", "2.48", False),
    ("2.0", "2.1", True),
])
def test_band_at_the_edges_of_the_tuning_range(tmp_path, low, high, accepted):
    old = "[band]\nlow_ghz = 1.85\nhigh_ghz = 2.48"
    assert old in DEFAULT_TEXT
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, f"[band]\nlow_ghz = {low}\nhigh_ghz = {high}"))
    if accepted:
        assert request.read(path).high_ghz == float(high)
    else:
        with pytest.raises(request.RequestError, match="lies outside the tuning range"):
            request.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("load_ohm = 50.0", "load_ohm = 50.0\ncolour = 3", "unknown key ports.colour, the nearest known key is ports."),
    ("[band]\n", "vcc_v = 1.5\n\n[band]\n", "unknown table or key vcc_v, the nearest known one is supply.vcc_v"),
    ("[stage_one]", "[stage_two]\ncurrent_ma = 3.0\n\n[stage_one]",
     "unknown table or key stage_two, the nearest known one is stage_one"),
    ('name = "wlan"', 'name = "wlan"\nwidth_ghz = 0.08', "unknown key profile.wlan.width_ghz"),
    ('name = "wlan"\n', 'nome = "wlan"\n', "unknown key profile\\[3\\].nome, the nearest known key is "
                                          "profile\\[3\\].name"),
])
def test_an_unknown_key_is_refused(tmp_path, old, new, message):
    assert DEFAULT_TEXT.count(old) == 1
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace(old, new))
    with pytest.raises(request.RequestError, match=message):
        request.read(path)


def test_a_request_without_stage_one_leaves_the_current_to_the_budget(tmp_path):
    path = tmp_path / "request.toml"
    path.write_text(DEFAULT_TEXT.replace("[stage_one]\ncurrent_ma = 3.0\n", ""))
    assert request.read(path).stage_current_ma is None
    assert request.read(None).stage_current_ma == 3.0

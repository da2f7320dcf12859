import pytest

from cestune import corners

CASES = corners.LIMITS.parents[1] / "tests" / "cases" / "corners"


def test_the_table_has_four_corners_in_its_order():
    assert list(corners.read()) == ["tt", "slow_cold", "slow_hot", "fast_hot"]


def test_slow_hot_header_as_the_table_gives_it():
    assert corners.read()["slow_hot"].header() == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
        ".lib cornerHBT.lib hbt_wcs", ".temp 125", ".param vdd=1.35", ".param vbias=1.08"]


def test_sections_left_out_of_a_corner_are_typical():
    typical = corners.read()["tt"]
    assert [section for _, section in typical.libraries()] == ["mos_tt", "res_typ", "cap_typ", "hbt_typ"]
    assert (typical.vdd, typical.temp, typical.param("vbias")) == (1.5, 27.0, 1.2)


def test_fast_hot_takes_the_best_case_sections():
    fast = corners.read()["fast_hot"]
    assert [section for _, section in fast.libraries()] == ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"]
    assert (fast.vdd, fast.temp, fast.param("vbias")) == (1.65, 125.0, 1.32)


def test_an_unset_parameter_raises():
    with pytest.raises(corners.CornerError, match="vref"):
        corners.read()["tt"].param("vref")


@pytest.mark.parametrize("name", [
    "no_corner.toml", "unknown_process.toml", "unknown_spread.toml", "vdd_missing.toml", "temp_text.toml",
    "twice.toml", "garbled.toml", "no_such_file.toml",
])
def test_a_bad_table_raises(name):
    with pytest.raises(corners.CornerError):
        corners.read(CASES / name)

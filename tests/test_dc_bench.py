import os
import pathlib
import shutil
import subprocess
import tomllib

import pytest

from cestune import sizing
from cestune.sizing import characterise

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dc.sp"
STAND_IN = ROOT / "tests" / "cases" / "dc" / "two_units.spice"
TEMPLATES = ROOT / "cestune" / "netlist" / "templates"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]}
VDD = 1.5
NAMES = ["pcs1900", "wcdma", "bluetooth", "wlan"]

METERS = """.control
let meter_one_ma = 1000 * i(v.xdut.vmeterone)
let meter_two_ma = 1000 * i(v.xdut.vmetertwo)
echo "meter_one_ma = $&meter_one_ma"
echo "meter_two_ma = $&meter_two_ma"
.endc
"""


def profile_table(stage_one_ma, stage_two_ma, q1_units=2, q3_units=2):
    """The bench's include as the sizing writes it, with one stage current each or one for every profile."""
    ones = stage_one_ma if isinstance(stage_one_ma, list) else [stage_one_ma] * len(NAMES)
    twos = stage_two_ma if isinstance(stage_two_ma, list) else [stage_two_ma] * len(NAMES)
    predicted = {"rezin_ohm": 50.0, "f0_ghz": 1.92, "s21_db": 16.0, "nf_db": 2.5, "iip3_dbm": -9.0}
    profiles = [{"name": name, "band_ghz": [1.85, 1.99], "centre_ghz": 1.92, "nf_code": 12, "gain_code": 14,
                 "tank1_code": 22, "tank2_code": 23, "cex_code": 3, "stage_one_ma": one, "stage_two_ma": two,
                 "predicted": predicted}
                for name, one, two in zip(NAMES, ones, twos)]
    document = {"request": {"source_ohm": 50.0, "load_ohm": 50.0, "iref_ua": 10.0}, "cex_bank": {"lg_nh": 7.4},
                "input": {"q1": {"instances": q1_units, "nx": 4}},
                "stage_two": {"q3": {"instances": q3_units, "nx": 4}}, "profiles": profiles}
    return sizing.profile_parameters(document, "request.toml")


def simulate(folder, table, profile=0, rrail=1e3):
    """Output of the dc bench on the stand-in, with the collector meters printed after the bench's own figures."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "sizing").mkdir(parents=True, exist_ok=True)
    for name in ("lna.inc", "package.inc"):
        shutil.copy(ROOT / "benches" / name, folder / "benches" / name)
    (folder / "build" / "sizing" / "profiles.inc").write_text(table)

    title, body = BENCH.read_text().split("\n", 1)
    header = [".lib cornerHBT.lib hbt_typ", ".temp 27",
              f".param vdd={VDD} vbias=1.2 profile={profile} rrail={rrail!r}", f".include {STAND_IN}"]
    assert body.endswith("\n.end\n")
    deck = "\n".join([title, *header, body[:-len(".end\n")] + METERS + ".end", ""])
    characterise.prepare(folder)
    (folder / "dc.sp").write_text(deck)

    environment = dict(os.environ, ROOT=str(folder), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    return result.stdout + result.stderr


def figures(folder, table, profile=0, rrail=1e3):
    output = simulate(folder, table, profile, rrail)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    assert not errors, errors
    return characterise.values(output)


@pytest.fixture(scope="module")
def meters(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc")
    found = figures(folder, profile_table(1.0, 1.0))
    return found["meter_one_ma"], found["meter_two_ma"]


# sums and the rail

def test_the_unit_sums_equal_the_collector_meters(meters, tmp_path):
    found = figures(tmp_path, profile_table(1.0, 1.0))
    assert found["q1_ic_ma"] == pytest.approx(meters[0], rel=1e-5)
    assert found["q3_ic_ma"] == pytest.approx(meters[1], rel=1e-5)
    assert meters[0] != pytest.approx(meters[1], rel=1e-2)


def test_the_rail_current_is_all_that_vcc_gives(meters, tmp_path):
    found = figures(tmp_path, profile_table(1.0, 1.0), rrail=2e3)
    assert found["irf_ma"] == pytest.approx(meters[0] + meters[1] + VDD / 2e3 * 1e3, rel=1e-5)


@pytest.mark.parametrize("irf_ma, met", [(8.005, False), (7.995, True)])
def test_a_rail_current_at_the_limit(meters, tmp_path, irf_ma, met):
    rrail = VDD / ((irf_ma - meters[0] - meters[1]) * 1e-3)
    found = figures(tmp_path, profile_table(1.0, 1.0), rrail=rrail)
    assert found["irf_ma"] == pytest.approx(irf_ma, abs=1e-3)
    assert (found["irf_ma"] <= LIMITS["rf_current"]["max"]) == met


# errors against the table

@pytest.mark.parametrize("ratio_one, ratio_two", [(1.05, 0.93), (0.93, 1.05)])
def test_the_errors_are_magnitudes_above_and_below_the_table(meters, tmp_path, ratio_one, ratio_two):
    found = figures(tmp_path, profile_table(meters[0] / ratio_one, meters[1] / ratio_two))
    assert found["inf_error_pct"] == pytest.approx(100 * abs(ratio_one - 1), abs=2e-3)
    assert found["igain_error_pct"] == pytest.approx(100 * abs(ratio_two - 1), abs=2e-3)


@pytest.mark.parametrize("ratio, met", [(1.1005, False), (1.0995, True), (0.8995, False), (0.9005, True)])
def test_a_stage_error_at_the_limit(meters, tmp_path, ratio, met):
    found = figures(tmp_path, profile_table(meters[0] / ratio, meters[1] / ratio))
    assert found["inf_error_pct"] == pytest.approx(100 * abs(ratio - 1), abs=2e-3)
    assert found["igain_error_pct"] == pytest.approx(100 * abs(ratio - 1), abs=2e-3)
    assert (found["inf_error_pct"] <= LIMITS["dac_nf_current"]["max"]) == met
    assert (found["igain_error_pct"] <= LIMITS["dac_gain_current"]["max"]) == met


def test_the_table_of_the_chosen_profile_is_used(meters, tmp_path):
    ones = [meters[0]] * 4
    twos = [meters[1]] * 4
    ones[2] = meters[0] / 1.03
    twos[2] = meters[1] / 0.96
    found = figures(tmp_path, profile_table(ones, twos), profile=2)
    assert found["inf_error_pct"] == pytest.approx(3.0, abs=2e-3)
    assert found["igain_error_pct"] == pytest.approx(4.0, abs=2e-3)


# unit names

@pytest.mark.parametrize("q1_units, q3_units, missing", [(3, 2, "xstageone.xq1_3"), (2, 3, "xstagetwo.xq3_3")])
def test_a_unit_count_above_the_netlist_is_an_error(tmp_path, q1_units, q3_units, missing):
    output = simulate(tmp_path, profile_table(1.0, 1.0, q1_units, q3_units))
    assert f"Error: no such device or model name q.xdut.{missing}.qnpn13g2" in output


def test_the_probed_names_follow_the_netlist_templates():
    top = (TEMPLATES / "lna.spice.j2").read_text()
    assert "\nXStageOne " in top and "\nXStageTwo " in top
    assert "XQ1_{{ i + 1 }} " in (TEMPLATES / "stage_one.spice.j2").read_text()
    assert "XQ3_{{ i + 1 }} " in (TEMPLATES / "stage_two.spice.j2").read_text()

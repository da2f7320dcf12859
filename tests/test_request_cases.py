import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "requests"
# the sizing_rezin and sizing_centre rows hold the predictions to 15 percent of the simulation
PREDICTION_LIMIT_PCT = 15.0
RAIL_GUARD = 0.06

SIZED = ["ism_one_profile", "ism_two_profiles", "low_band_two_profiles", "band_0p9_ghz", "band_5p2_ghz",
         "band_0p8_ghz_edge", "band_5p5_ghz_edge",
         "load_100_ohm", "budget_5_ma", "budget_6_ma", "budget_6_ma_stage_one_2_ma"]
REFUSED = {
    "vcc_1p2": "supply.vcc_v = 1.2 V lies outside 1.467 to 1.781 V",
    "vcc_1p8": "supply.vcc_v = 1.8 V lies outside 1.467 to 1.781 V",
    "budget_3_ma": "can be sized within supply.rf_rail_budget_ma (3 mA); the least budget found is",
    "budget_5_ma_stage_one_3p5_ma": "stage_one.current_ma = 3.5 mA is held, but",
}


def flow(name, folder):
    """size, netlist and refine one request into its own build folder; the outcome of the last step run."""
    build = folder / name
    environment = dict(os.environ, PDK="ihp-sg13g2")
    for step in ("size", "netlist", "refine"):
        arguments = [sys.executable, "-m", "cestune", "--build", str(build), step]
        if step == "size":
            arguments += ["--request", str(CASES / f"{name}.toml")]
        result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            return step, result
    return "done", result


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("requests")
    names = SIZED + list(REFUSED)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(flow, name, folder) for name in names}
        return {name: (folder / name, *run.result()) for name, run in runs.items()}


def documents(build):
    sizing = json.loads((build / "sizing" / "sizing.json").read_text())
    refined = json.loads((build / "sizing" / "refined.json").read_text())
    return sizing, refined


def test_every_case_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.toml")) == sorted(SIZED + list(REFUSED))


@pytest.mark.parametrize("name", SIZED)
def test_the_case_sizes_netlists_and_refines(outcomes, name):
    _, step, result = outcomes[name]
    assert step == "done", result.stderr[-2000:]


@pytest.mark.parametrize("name", SIZED)
def test_the_predictions_hold_against_the_simulation(outcomes, name):
    build, step, _ = outcomes[name]
    assert step == "done"
    sizing, refined = documents(build)
    for sized, simulated in zip(sizing["profiles"], refined["profiles"]):
        figures = simulated["simulated"]
        rezin = abs(sized["predicted"]["rezin_ohm"] - figures["rezin_ohm"]) / figures["rezin_ohm"] * 100
        centre = abs(sized["predicted"]["f0_ghz"] * 1e9 - figures["f0_hz"]) / figures["f0_hz"] * 100
        assert rezin <= PREDICTION_LIMIT_PCT and centre <= PREDICTION_LIMIT_PCT, sized["name"]


@pytest.mark.parametrize("name", SIZED)
def test_every_profile_keeps_the_budget_at_fast_hot(outcomes, name):
    build, step, _ = outcomes[name]
    assert step == "done"
    sizing, _ = documents(build)
    budget = sizing["request"]["rf_rail_budget_ma"]
    for entry in sizing["profiles"]:
        assert entry["rf_rail_corners_ma"]["fast_hot"] <= budget * (1 - RAIL_GUARD), entry["name"]


def test_a_held_stage_one_current_is_kept(outcomes):
    build, step, _ = outcomes["budget_6_ma_stage_one_2_ma"]
    assert step == "done"
    sizing, _ = documents(build)
    assert sizing["input"]["stage_current_ma"] == 2.0


def test_a_request_of_fewer_profiles_refines_only_its_own(outcomes):
    for name, count in (("ism_one_profile", 1), ("ism_two_profiles", 2), ("low_band_two_profiles", 2)):
        build, step, _ = outcomes[name]
        assert step == "done"
        _, refined = documents(build)
        assert len(refined["profiles"]) == count


@pytest.mark.parametrize("name", REFUSED)
def test_the_case_is_refused_in_one_line(outcomes, name):
    build, step, result = outcomes[name]
    assert step == "size" and result.returncode == 2
    assert "Traceback" not in result.stderr
    assert REFUSED[name] in result.stderr.splitlines()[-1]
    assert not (build / "sizing" / "sizing.json").exists()

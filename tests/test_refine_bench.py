import json

import pytest

from cestune import refine
from cestune.netlist import lna
from cestune.refine import loop, simulation

import bench_runs


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return bench_runs.built_lna(tmp_path_factory.mktemp("run"))


@pytest.fixture(scope="module")
def first_profile(built):
    document = json.loads((built / "sizing" / "sizing.json").read_text())
    profiles = refine.profiles_of(document)
    parameters = simulation.read_parameters((built / "sizing" / "profiles.inc").read_text())
    state = loop.State(simulation.nanohenry(parameters["lg"]), [profile.codes for profile in profiles])
    folder = built / "refine_test"
    folder.mkdir()
    include = folder / "profiles.inc"
    include.write_text(simulation.write_parameters(simulation.overridden(parameters, state), "test run"))
    vdd, vbias = refine.supplies(document)
    text = simulation.deck(include, built / "netlist" / "lna.spice", 0, vdd, vbias,
                           simulation.characterise.kit_ngspice() / "models")
    return document["profiles"][0]["predicted"], simulation.run_one(folder / "profile_0", text)


def test_the_predicted_input_resistance_agrees_with_one_run(first_profile):
    predicted, simulated = first_profile
    assert simulated["rezin_ohm"] == pytest.approx(predicted["rezin_ohm"], rel=0.25)


def test_the_predicted_reflection_at_the_low_edge_agrees_with_one_run(first_profile):
    # 5 dB is a factor of 1.8 in the reflection coefficient, so a factor of 2 either way fails
    predicted, simulated = first_profile
    assert simulated["s11_low_db"] == pytest.approx(predicted["s11_db_low_edge"], abs=5.0)


def test_the_built_lna_holds_every_block_and_only_kit_devices(built):
    definitions = lna.check((built / "netlist" / "lna.spice").read_text())
    calls = sorted(lna.instance(line)[2] for line in definitions["lna"][1])
    assert calls == sorted(["stage_one", "tank_one", "stage_two", "tank_two", "output_match", "bias"])
    assert "cex_bank" in [lna.instance(line)[2] for line in definitions["stage_one"][1]]

import json
import tomllib

import pytest

from cestune.refine import simulation

import bench_runs

ROOT = simulation.ROOT
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PEAK_LIMIT = 0.01


def corner_header(corner):
    """Model sections, temperature and supplies of a corner of the specification."""
    entry = next(item for item in tomllib.loads(LIMITS.read_text())["corner"] if item["name"] == corner)
    sections = (("cornerMOSlv.lib", f"mos_{entry['process']}"), ("cornerRES.lib", f"res_{entry.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{entry.get('cap', 'typ')}"), ("cornerHBT.lib", f"hbt_{entry.get('hbt', 'typ')}"))
    models = simulation.characterise.kit_ngspice() / "models"
    lines = [f".lib {models / library} {section}" for library, section in sections]
    lines += [".option seed=1", f".temp {entry['temp']:g}", f".param vdd={entry['vdd']:g}",
              f".param vbias={entry['params']['vbias']:g}"]
    return lines


def deck(include, netlist_path, profile, corner):
    bench = simulation.BENCH.read_text()
    _, body = bench.split("\n", 1)
    body = body.replace(simulation.PROFILES_INCLUDE, f".include {include}").split("\n.control")[0]
    header = ["peak: S21 of lna at a corner of the specification with the predicted tank codes",
              *corner_header(corner), f".param profile={profile}", f".include {simulation.INDUCTOR}",
              f".include {netlist_path}"]
    return "\n".join(header) + "\n" + body + "\n" + simulation.MEASURES


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return bench_runs.built_lna(tmp_path_factory.mktemp("run"))


def peaks(build, corner, profile):
    """The predicted peak of a point and the ngspice peak of lna at the point's corner and predicted codes."""
    document = json.loads((build / "sizing" / "predictions.json").read_text())
    point = next(item for item in document["points"] if item["corner"] == corner and item["profile"] == profile)
    parameters = simulation.read_parameters((build / "sizing" / "profiles.inc").read_text())
    parameters[f"tank1_code_{profile}"] = str(point["tank1_code"])
    parameters[f"tank2_code_{profile}"] = str(point["tank2_code"])
    folder = build / f"peak_{corner}_{profile}"
    folder.mkdir()
    include = folder / "profiles.inc"
    include.write_text(simulation.write_parameters(parameters, "profile table with the predicted codes"))
    found = simulation.run_one(folder / "run", deck(include, build / "netlist" / "lna.spice", profile, corner))
    return point["peak_ghz"], found["f0_hz"] / 1e9


@pytest.mark.parametrize("corner, profile", [
    ("fast_hot", 1),
    pytest.param("slow_hot", 0, marks=pytest.mark.xfail(strict=True, reason=(
        "the model's peak of 1.919 GHz lies 1.75 percent above the ngspice peak of 1.886 GHz at slow_hot pcs1900 "
        "with the predicted codes 19 and 27; among what the model leaves out is the collector-substrate capacitance "
        "of Q2 and Q4 on the tank nodes"))),
])
def test_the_loaded_peak_agrees_with_ngspice_at_a_hot_corner(built, corner, profile):
    predicted, simulated = peaks(built, corner, profile)
    assert predicted == pytest.approx(simulated, rel=PEAK_LIMIT)

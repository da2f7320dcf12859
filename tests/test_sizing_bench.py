import json
import os
import pathlib
import shutil
import subprocess

import pytest

from cestune import corners, netlist, sizing
from cestune.sizing import characterise

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "input.sp"
INDUCTOR = ROOT / "cestune" / "spice" / "inductor2.lib"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        raise RuntimeError("ngspice and the kit are needed to run the input bench")
    build = tmp_path_factory.mktemp("build")
    sizing.run(build, None, whole=False)
    target = netlist.run(build)
    # the prediction holds the wiring capacitance of the base and the emitter that the extraction finds
    wiring = json.loads((build / "sizing" / "sizing.json").read_text())["input"]["predicted"]["wiring_ff"]
    text = target.read_text().replace(".ends lna_input", f"Cwireb b1 gnd {wiring['base']}f\n"
                                      f"Cwiree e1 gnd {wiring['emitter']}f\n.ends lna_input")
    target.write_text(text)
    return build


def run_bench(build, corner):
    setting = corners.get(corner)
    folder = build / f"bench_{corner}"
    characterise.prepare(folder)
    title, *body = BENCH.read_text().splitlines()
    header = [title, *(f".lib {library} {section}" for library, section in map(setting.library, ("hbt", "res", "cap"))),
              f".temp {setting.temp:g}", f".param vdd={setting.vdd:g}", f".include {INDUCTOR}",
              f".include {build / 'netlist' / 'lna_input.spice'}"]
    text = "\n".join(header + body).replace("$ROOT/build", str(build))
    found = characterise.values(characterise.run_deck(folder, "input", text + "\n"))
    if "s11_db" not in found or "rezin_ohm" not in found:
        raise RuntimeError(f"the input bench printed no figures at {corner}")
    return found


@pytest.mark.parametrize("corner", corners.names())
def test_bench_agrees_with_the_prediction(built, corner):
    predicted = json.loads((built / "sizing" / "sizing.json").read_text())["input"]["predicted"]["corners"][corner]
    found = run_bench(built, corner)
    assert found["rezin_ohm"] == pytest.approx(predicted["rezin_ohm"], rel=0.06)
    assert found["s11_db"] == pytest.approx(predicted["s11_db_worst"], abs=1.0)
    assert found["s11_db"] <= -8

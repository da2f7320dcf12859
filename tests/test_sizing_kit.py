import json
import math
import shutil

import pytest

from cestune import corners, sizing
from cestune.sizing import characterise, equations, hbt, kit_check


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH, so the kit checks cannot run")
    build = tmp_path_factory.mktemp("build")
    sizing.run(build, None, whole=False)
    return build, json.loads((build / "sizing" / "sizing.json").read_text())["input"]


@pytest.fixture(scope="module")
def points(sized):
    build, values = sized
    return kit_check.operating_points(values, build / "kit_check")


def test_rppd_values_against_the_kit_model(sized, points):
    _, values = sized
    for name in kit_check.RESISTORS:
        assert points["tt"][f"r_{name}"] == pytest.approx(values[name]["ohm"], rel=0.005)


def test_cap_cmim_values_against_the_kit_model(sized, points):
    _, values = sized
    for name in kit_check.CAPACITORS:
        assert points["tt"][f"c_{name}_pf"] == pytest.approx(values[name]["c_pf"], rel=0.005)


def test_stage_current_from_the_matched_feed(points):
    for corner in corners.names():
        assert points[corner]["ic_q1_ma"] == pytest.approx(3.0, rel=0.05)
    assert points["tt"]["ic_q1_ma"] == pytest.approx(3.0, rel=0.02)


def test_vce_window_at_every_corner(points):
    for corner, figures in points.items():
        for name in ("vce_q1_v", "vce_q2_v"):
            assert 0.4 <= figures[name] <= 1.6, f"{name} at {corner}"


def test_sizing_vce_agrees_with_the_kit(sized, points):
    _, values = sized
    for corner in corners.names():
        for name in ("vce_q1_v", "vce_q2_v"):
            assert values["vce"][corner][name] == pytest.approx(points[corner][name], abs=0.01)


def test_kit_check_with_a_missing_size_raises(sized, tmp_path):
    _, values = sized
    damaged = json.loads(json.dumps(values))
    del damaged["rb"]
    with pytest.raises(KeyError, match="rb"):
        kit_check.operating_points(damaged, tmp_path, names=("tt",))


def test_kit_check_with_a_garbled_size_raises(sized, tmp_path):
    _, values = sized
    damaged = json.loads(json.dumps(values))
    damaged["divider_top"]["l_um"] = "garbled"
    with pytest.raises(RuntimeError):
        kit_check.operating_points(damaged, tmp_path, names=("tt",))


def core_deck(current_ma, cex_pf, ls_nh, rls_ohm, frequency_hz):
    lines = ["Q1 with Cex and Ls, input impedance", ".lib cornerHBT.lib hbt_typ",
             f"iset 0 n {current_ma}m", "fsense 0 n vc 1", "cloop n 0 1", "ebase x 0 n 0 1", "lfeed x b 1",
             "vc c 0 0.6", f"cex b e {cex_pf}p", f"ls e tail {ls_nh}n", f"rls tail 0 {rls_ohm}",
             "iac 0 b dc 0 ac 1", ".nodeset v(n)=0.81"]
    lines += [f"xq{k} c b e 0 npn13G2 Nx=4" for k in range(4)]
    lines += [".control", "op", f"ac lin 1 {frequency_hz} {frequency_hz}", "let zre = real(v(b))",
              "let zim = imag(v(b))", "print zre zim", ".endc", ".end", ""]
    return "\n".join(lines)


def test_zin_equations_against_ngspice(tmp_path):
    frequency = 2.165e9
    folder = tmp_path / "core"
    characterise.prepare(folder)
    found = characterise.values(characterise.run_deck(folder, "core", core_deck(3.0, 0.9, 0.6, 1.5, frequency)))
    device = hbt.operating(hbt.Device(4, 4), 3.0, "tt")
    values = {"gm": device.gm_s, "gpi": device.gpi_s, "cpi": device.cpi_f, "cmu": device.cmu_f,
              "rb": device.rb_ohm, "re": device.re_ohm, "cex": 0.9e-12, "ls": 0.6e-9, "rls": 1.5, "cls": 0.0,
              "rfeed": 1e15, "cbase": 0.0, "cin": 1.0, "cpad": 0.0, "lg": 0.0, "rlg": 0.0}
    predicted = equations.evaluate("core", frequency, values)
    assert found["zre"] == pytest.approx(predicted.real, rel=0.03)
    assert found["zim"] == pytest.approx(predicted.imag, rel=0.03)
    assert math.isfinite(found["zre"])

import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

from bench_runs import bench_script

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "stress"
SCRIPT = ROOT / "benches" / "stress_figures.py"
INCLUDE = ROOT / "benches" / "stress.inc"

stress_figures = bench_script("stress_figures")

SWING_TIME = [0.0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9]


def sine(mean, amplitude):
    return [mean + amplitude * math.sin(2 * math.pi * t / 1e-9) for t in SWING_TIME]


def raw_bytes(plot, columns):
    """An ngspice binary raw file of node voltages, with time first for a transient."""
    transient = plot == "Transient Analysis"
    points = len(SWING_TIME) if transient else 1
    variables = [("time", "time")] if transient else []
    variables += [(f"v({node})", "voltage") for node in columns]
    rows = [[SWING_TIME[k]] if transient else [] for k in range(points)]
    for values in columns.values():
        for k in range(points):
            rows[k].append(values[k] if isinstance(values, list) else values)
    header = [
        "Title: stress case",
        "Date: none",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(variables)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(variables)),
        "Binary:",
    ]
    return ("\n".join(header) + "\n").encode() + numpy.array(rows, dtype="<f8").tobytes()


def quiet_state():
    """Operating-point voltages of the devices in devices.txt, all well inside the limits."""
    return {
        "xdut.xstageone.c1": 1.0, "xdut.xstageone.b1": 1.1, "xdut.xstageone.e1": 0.3,
        "xdut.xstagetwo.c3": 0.9, "xdut.xstagetwo.b3": 0.8,
        "xdut.xbias.dac1_0": 0.5, "nf0": 1.0, "xdut.xbias.unit1_0": 0.2,
        "xdut.xtankone.well0": 1.0, "xdut.xtankone.g0": 0.4,
    }


def quiet_swing():
    swing = quiet_state()
    swing["xdut.xstageone.c1"] = sine(1.0, 0.1)
    swing["xdut.xstagetwo.c3"] = sine(0.9, 0.2)
    return swing


def write_run(folder, swing=None, code_zero=None, iref_absent=None, vcc_first=None, devices="devices.txt"):
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / devices, folder / "stress_devices.txt")
    states = {
        "stress_swing.raw": ("Transient Analysis", swing or quiet_swing()),
        "stress_code_zero.raw": ("Operating Point", code_zero or quiet_state()),
        "stress_iref_absent.raw": ("Operating Point", iref_absent or quiet_state()),
        "stress_vcc_first.raw": ("Operating Point", vcc_first or quiet_state()),
    }
    for name, (plot, columns) in states.items():
        (folder / name).write_bytes(raw_bytes(plot, columns))
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))


def worst_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("#")]


def test_a_quiet_run_prints_the_three_figures(tmp_path):
    result = run(write_run(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"vce_max_v": "1.1", "vce_min_v": "0.6", "vterm_max_v": "1"}
    assert worst_lines(result) == [
        "# worst vce_max_v: xdut.xstagetwo.xq3_1, collector to emitter, swing, 1.1000 V",
        "# worst vce_min_v: xdut.xstageone.xq1_1, collector to emitter, swing, 0.6000 V",
        "# worst vterm_max_v: xdut.xbias.xmswitch1_0, g to b, swing, 1.0000 V",
    ]


def test_values_just_past_each_limit(tmp_path):
    swing = quiet_swing()
    swing["xdut.xstageone.c1"] = sine(1.0, 0.3001)
    code_zero = quiet_state()
    code_zero["xdut.xstagetwo.c3"] = 1.6001
    iref_absent = quiet_state()
    iref_absent["xdut.xbias.dac1_0"] = 1.3201
    result = run(write_run(tmp_path / "run", swing=swing, code_zero=code_zero, iref_absent=iref_absent))
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"vce_max_v": "1.6001", "vce_min_v": "0.3999", "vterm_max_v": "1.3201"}
    assert worst_lines(result) == [
        "# worst vce_max_v: xdut.xstagetwo.xq3_1, collector to emitter, code 0, 1.6001 V",
        "# worst vce_min_v: xdut.xstageone.xq1_1, collector to emitter, swing, 0.3999 V",
        "# worst vterm_max_v: xdut.xbias.xmswitch1_0, d to b, iref absent, 1.3201 V",
    ]


def test_the_least_vce_comes_from_the_swing_alone(tmp_path):
    vcc_first = quiet_state()
    vcc_first["xdut.xstageone.c1"] = 0.31
    result = run(write_run(tmp_path / "run", vcc_first=vcc_first))
    assert printed(result)["vce_min_v"] == "0.6"


def npn(name):
    return stress_figures.Device(name, "npn13G2", {"c": f"{name}.c", "b": f"{name}.b", "e": "0"})


def nmos(name):
    return stress_figures.Device(name, "sg13_lv_nmos", {"d": f"{name}.d", "g": f"{name}.g", "s": f"{name}.s",
                                                        "b": "0"})


def flat(device, **levels):
    return {node: numpy.array([levels.get(label, 0.0)]) for label, node in device.terminals.items()}


@pytest.mark.parametrize("first_high", [True, False])
def test_the_greatest_vce_in_both_orders_of_devices_and_states(first_high):
    one, two = npn("xone"), npn("xtwo")
    high, low = (1.5, 1.2) if first_high else (1.2, 1.5)
    states = {
        "swing": {**flat(one, c=1.0), **flat(two, c=1.0)},
        "code 0": {**flat(one, c=high), **flat(two, c=low)},
    }
    worst = stress_figures.figures([one, two], states)["vce_max_v"]
    assert (worst.value, worst.device, worst.state) == (1.5, "xone" if first_high else "xtwo", "code 0")

    states = {"swing": states["code 0"], "code 0": states["swing"]}
    worst = stress_figures.figures([one, two], states)["vce_max_v"]
    assert (worst.value, worst.device, worst.state) == (1.5, "xone" if first_high else "xtwo", "swing")


@pytest.mark.parametrize("first_low", [True, False])
def test_the_least_vce_in_both_orders(first_low):
    one, two = npn("xone"), npn("xtwo")
    low, high = (0.45, 0.7) if first_low else (0.7, 0.45)
    states = {"swing": {**flat(one, c=low), **flat(two, c=high)}, "code 0": {**flat(one), **flat(two)}}
    worst = stress_figures.figures([one, two], states)["vce_min_v"]
    assert (worst.value, worst.device, worst.state) == (0.45, "xone" if first_low else "xtwo", "swing")


@pytest.mark.parametrize("first_high", [True, False])
def test_the_greatest_terminal_voltage_in_both_orders(first_high):
    one, two = nmos("xone"), nmos("xtwo")
    high, low = (1.25, 1.1) if first_high else (1.1, 1.25)
    swing = {**flat(one, g=high), **flat(two, g=low)}
    quiet = {**flat(one, g=0.5), **flat(two, g=0.5)}
    for states, state in (({"swing": swing, "iref absent": quiet}, "swing"),
                          ({"swing": quiet, "iref absent": swing}, "iref absent")):
        worst = stress_figures.figures([one, two], states)["vterm_max_v"]
        assert (worst.value, worst.device, worst.state) == (1.25, "xone" if first_high else "xtwo", state)


def test_the_bulk_is_one_of_the_terminals():
    device = stress_figures.Device("xwell", "sg13_lv_pmos", {"d": "d", "g": "g", "s": "s", "b": "well"})
    nodes = {"d": numpy.array([0.7]), "g": numpy.array([0.6]), "s": numpy.array([0.7]),
             "well": numpy.array([1.95])}
    worst = stress_figures.figures([device], {"swing": nodes})["vterm_max_v"]
    assert worst.value == pytest.approx(1.35)
    assert worst.where == "g to b"


def test_the_swing_is_read_at_every_point():
    device = npn("xq")
    nodes = {"xq.c": numpy.array([1.0, 1.62, 1.0, 0.38, 1.0]), "xq.b": numpy.zeros(5)}
    result = stress_figures.figures([device], {"swing": nodes})
    assert result["vce_max_v"].value == pytest.approx(1.62)
    assert result["vce_min_v"].value == pytest.approx(0.38)


def test_the_listing_keeps_only_npn13g2_and_sg13_lv_devices():
    devices = stress_figures.devices((CASES / "devices.txt").read_text())
    assert [(device.name, device.kind) for device in devices] == [
        ("xdut.xstageone.xq1_1", "npn13G2"),
        ("xdut.xstagetwo.xq3_1", "npn13G2"),
        ("xdut.xbias.xmswitch1_0", "sg13_lv_nmos"),
        ("xdut.xtankone.xv0_1", "sg13_lv_pmos"),
    ]
    assert devices[1].terminals == {"c": "xdut.xstagetwo.c3", "b": "xdut.xstagetwo.b3", "e": "0"}
    assert devices[3].terminals == {"d": "xdut.xtankone.well0", "g": "xdut.xtankone.g0", "s": "xdut.xtankone.well0",
                                    "b": "xdut.xtankone.well0"}


@pytest.mark.parametrize("devices, says", [
    ("devices_empty.txt", "is empty"),
    ("devices_no_npn.txt", "holds no npn13G2"),
    ("devices_no_lv.txt", "holds no sg13_lv device"),
    ("devices_short_line.txt", "has too few nodes"),
    ("devices_binary.txt", "is not text"),
])
def test_a_bad_device_list_fails(tmp_path, devices, says):
    result = run(write_run(tmp_path / "run", devices=devices))
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "stress_devices.txt" in result.stderr and says in result.stderr


@pytest.mark.parametrize("name", ["stress_devices.txt", "stress_swing.raw", "stress_code_zero.raw",
                                  "stress_iref_absent.raw", "stress_vcc_first.raw"])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and name in result.stderr


@pytest.mark.parametrize("case, says", [
    ("raw_empty.raw", "is empty"),
    ("raw_ascii.raw", "is not an ngspice binary raw file"),
    ("raw_count.raw", "lists 2 variables where its header gives 3"),
    ("raw_header_binary.raw", "has a header that is not text"),
    ("raw_no_points.raw", "has no readable variable or point count"),
])
@pytest.mark.parametrize("name", ["stress_swing.raw", "stress_vcc_first.raw"])
def test_a_garbled_voltage_file_fails(tmp_path, case, says, name):
    folder = write_run(tmp_path / "run")
    shutil.copy(CASES / case, folder / name)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert name in result.stderr and says in result.stderr


def test_cut_data_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    data = (folder / "stress_swing.raw").read_bytes()
    (folder / "stress_swing.raw").write_bytes(data[:-8])
    result = run(folder)
    assert result.returncode != 0
    assert "stress_swing.raw" in result.stderr and "bytes of data" in result.stderr


def test_a_value_that_is_not_finite_fails(tmp_path):
    code_zero = quiet_state()
    code_zero["xdut.xstagetwo.c3"] = float("nan")
    result = run(write_run(tmp_path / "run", code_zero=code_zero))
    assert result.returncode != 0
    assert "stress_code_zero.raw" in result.stderr and "not finite" in result.stderr


def test_a_terminal_without_a_voltage_fails(tmp_path):
    iref_absent = quiet_state()
    del iref_absent["xdut.xtankone.g0"]
    result = run(write_run(tmp_path / "run", iref_absent=iref_absent))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == ("stress_figures: xdut.xtankone.xv0_1 (sg13_lv_pmos) has no voltage at its g node "
                                     "xdut.xtankone.g0 in the iref absent state")


def test_a_node_written_twice_must_agree(tmp_path):
    folder = write_run(tmp_path / "run")
    for level, agrees in ((0.9, True), (0.95, False)):
        data = raw_bytes("Operating Point", {"spare": level, **quiet_state()})
        (folder / "stress_code_zero.raw").write_bytes(data.replace(b"v(spare)", b"v(xdut.xstagetwo.c3)"))
        result = run(folder)
        if agrees:
            assert result.returncode == 0, result.stderr
        else:
            assert result.returncode != 0
            assert "holds the node xdut.xstagetwo.c3 twice with different values" in result.stderr


def test_a_swing_that_is_not_a_transient_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "stress_swing.raw").write_bytes(raw_bytes("Operating Point", quiet_state()))
    result = run(folder)
    assert result.returncode != 0
    assert "stress_swing.raw" in result.stderr and "not a transient" in result.stderr


def test_the_folder_comes_from_signoff_dir(tmp_path):
    folder = write_run(tmp_path / "run")
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr
    assert printed(result)["vce_max_v"] == "1.1"


def test_no_folder_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress_figures.main([]) != 0


KIT_DECK = """stress include on one npn13G2 and two sg13_lv devices between the lna's rails and code lines
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerMOSlv.lib mos_tt

vsupply vcc 0 1.5
vbiasrail vbias 0 1.2
riref vcc iref 100k
iiref iref 0 dc 5u
{code_lines}
vswing collector vcc dc 0 sin(0 0.1 1g)

xq collector 0 0 0 npn13G2 Nx=1
xn iref nf3 vbias 0 sg13_lv_nmos w=1u l=0.13u
xp vcc cex0 vcc vcc sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
tran 5p 3n 1n 5p
.endc

.include {include}

.control
echo "after = $curplot" > after.txt
print @vnf3[dc] @vnf2[dc] @vcex0[dc] @vbiasrail[dc] @iiref[dc] >> after.txt
.endc
.end
"""


def code_lines():
    names = [f"vnf{k}" for k in range(3, -1, -1)] + [f"vgain{k}" for k in range(3, -1, -1)]
    names += [f"vtankone{k}" for k in range(4, -1, -1)] + [f"vtanktwo{k}" for k in range(4, -1, -1)]
    names += ["vcex1", "vcex0"]
    high = {"vnf3", "vcex0", "vtankone4"}
    return "\n".join(f"{name} {name[1:]} 0 {1.2 if name in high else 0}" for name in names)


def test_the_include_on_kit_devices_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "models" / "cornerHBT.lib").is_file(), f"the kit's ngspice models are not under {kit}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {kit / 'osdi' / name}\n"
                                                 for name in ("psp103.osdi", "psp103_nqs.osdi")))
    (tmp_path / "stress.sp").write_text(KIT_DECK.format(models=kit / "models", code_lines=code_lines(),
                                                         include=INCLUDE))
    simulation = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert "rror" not in simulation.stdout + simulation.stderr

    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in printed(result).items()}
    assert figures["vce_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures["vce_min_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["vterm_max_v"] == pytest.approx(1.5, abs=1e-6)

    # each state from its own sources
    expected = {
        "stress_swing.raw": {"iref": 1.0, "nf3": 1.2, "vbias": 1.2, "cex0": 1.2},
        "stress_iref_absent.raw": {"iref": 1.5, "nf3": 1.2, "vbias": 1.2, "cex0": 1.2},
        "stress_vcc_first.raw": {"iref": 1.5, "nf3": 0.0, "vbias": 0.0, "cex0": 0.0},
        "stress_code_zero.raw": {"iref": 1.0, "nf3": 0.0, "vbias": 1.2, "cex0": 0.0},
    }
    for name, levels in expected.items():
        _, nodes = stress_figures.raw((tmp_path / name).read_bytes())
        assert set(nodes) == {"collector", "iref", "nf3", "vbias", "vcc", "cex0"}
        for node, level in levels.items():
            assert nodes[node] == pytest.approx(level, abs=1e-3), (name, node)

    # the swing plot stays current and every altered source is back at its level
    after = (tmp_path / "after.txt").read_text()
    assert "after = tran1" in after
    for source, level in (("vnf3", 1.2), ("vnf2", 0.0), ("vcex0", 1.2), ("vbiasrail", 1.2), ("iiref", 5e-6)):
        line = next(line for line in after.splitlines() if line.startswith(f"@{source}[dc]"))
        assert float(line.split("=")[1]) == pytest.approx(level, abs=1e-12), source

import os
import pathlib
import shutil
import subprocess
import sys
import textwrap

import pytest

from cestune.layout import kitcells

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
STEPS = ("size", "netlist", "refine", "layout", "extract", "all")


def snapshot(folder):
    if not folder.exists():
        return None
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          env=environment, timeout=600)


def cestune(*arguments, environment=None):
    return run("-m", "cestune", *arguments, environment=environment)


def without_kit():
    return {name: value for name, value in os.environ.items() if name not in ("PDK_ROOT", "PDK")}


def place(build, files):
    for name, source in files.items():
        target = build / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(source, pathlib.Path):
            shutil.copy(source, target)
        else:
            target.write_text(source)
    return build


def assert_refused(result, *parts):
    assert result.returncode == 2, result.stderr
    assert result.stderr.count("\n") == 1, result.stderr
    assert "Traceback" not in result.stderr
    for part in parts:
        assert part in result.stderr


# help

@pytest.mark.parametrize("step", STEPS)
def test_each_step_has_its_own_help(step):
    result = cestune(step, "--help")
    assert result.returncode == 0
    assert result.stdout.startswith(f"usage: cestune {step} ")
    assert ("--request" in result.stdout) == (step in ("size", "all"))


def test_the_command_lists_its_steps():
    result = cestune("--help")
    assert result.returncode == 0
    for step in STEPS:
        assert f"    {step} " in result.stdout


def test_the_profile_table_has_help_and_makes_no_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cestune.views.profile_table", "--help"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0 and "build folder" in result.stdout
    assert list(tmp_path.iterdir()) == []


# options and steps

@pytest.mark.parametrize("step", ["netlist", "refine", "layout", "extract"])
def test_a_step_refuses_the_request_option(tmp_path, step):
    build = place(tmp_path / "build", {"sizing/sizing.json": '{"input": {}}\n'})
    before = snapshot(build)
    result = cestune("--build", build, step, "--request", CASES / "request_vcc_1p8.toml")
    assert_refused(result, f"cestune {step}: the {step} step takes no --request")
    assert snapshot(build) == before


def test_the_request_option_with_an_equals_sign_is_refused(tmp_path):
    result = cestune("--build", tmp_path / "build", "netlist", "--request=request.toml")
    assert_refused(result, "the netlist step takes no --request")


@pytest.mark.parametrize("arguments, message", [
    (["bogus"], "invalid choice: 'bogus'"),
    ([], "the following arguments are required: step"),
    (["size", "--request"], "expected one argument"),
    (["layout", "--cell", "lna"], "unrecognised arguments --cell lna"),
])
def test_a_garbled_command_is_refused_in_one_line(tmp_path, arguments, message):
    result = cestune("--build", tmp_path / "build", *arguments)
    assert_refused(result, message)
    assert not (tmp_path / "build").exists()


def test_the_build_folder_may_follow_the_step(tmp_path):
    result = cestune("netlist", "--build", tmp_path / "elsewhere")
    assert_refused(result, f"no {(tmp_path / 'elsewhere' / 'sizing' / 'sizing.json').as_posix()}")


# missing inputs

@pytest.mark.parametrize("step, present, missing, advice", [
    ("netlist", [], ["sizing/sizing.json"], "run size first"),
    ("layout", [], ["sizing/sizing.json"], "run size first"),
    ("refine", [], ["sizing/sizing.json", "sizing/profiles.inc", "netlist/lna.spice"], "run size, then netlist"),
    ("refine", ["sizing/sizing.json", "sizing/profiles.inc"], ["netlist/lna.spice"], "run netlist first"),
    ("extract", [], ["gds/lna_input.gds", "netlist/lna_input.spice"], "run size, then netlist and layout"),
    ("extract", ["sizing/sizing.json", "netlist/lna_input.spice"], ["gds/lna_input.gds"], "run layout first"),
    ("extract", ["gds/lna_input.gds"], ["netlist/lna_input.spice"], "run size, then netlist"),
])
def test_a_missing_input_names_the_steps_that_make_it(tmp_path, step, present, missing, advice):
    build = place(tmp_path / "build", {name: "earlier\n" for name in [*present, "extracted/lna_input.spice"]})
    before = snapshot(build)
    result = cestune("--build", build, step)
    absent = " or ".join((build / name).as_posix() for name in missing)
    assert_refused(result, f"cestune {step}: no {absent}; {advice}")
    assert snapshot(build) == before


def test_a_missing_input_on_a_fresh_folder_makes_no_folder(tmp_path):
    result = cestune("--build", tmp_path / "build", "extract")
    assert_refused(result, "run size, then netlist and layout")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_a_garbled_sizing_is_refused_and_kept(tmp_path, step):
    build = place(tmp_path / "build", {"sizing/sizing.json": '{"input": ', "netlist/lna.spice": "* earlier\n"})
    before = snapshot(build)
    result = cestune("--build", build, step)
    assert_refused(result, f"cestune {step}: {(build / 'sizing' / 'sizing.json').as_posix()}: not JSON")
    assert snapshot(build) == before


def test_a_bad_request_through_all_writes_nothing(tmp_path):
    result = cestune("--build", tmp_path / "build", "all", "--request", CASES / "request_unknown_key.toml")
    assert_refused(result, "cestune size: ", "supply.rf_rail_budget_mA")
    assert not (tmp_path / "build").exists()


# the kit

def test_layout_without_pdk_root_says_so_and_leaves_nothing(tmp_path):
    build = place(tmp_path / "build", {"sizing/sizing.json": CASES / "sizing_input_example.json"})
    before = snapshot(build)
    result = cestune("--build", build, "layout", environment=without_kit())
    assert_refused(result, "cestune layout: PDK_ROOT is not set")
    assert snapshot(build) == before
    assert not (build / "layout").exists() and not (build / "gds").exists()


def test_extract_without_pdk_root_keeps_the_earlier_extraction(tmp_path):
    build = place(tmp_path / "build", {"gds/lna_input.gds": "stand-in\n",
                                       "netlist/lna_input.spice": ".subckt lna_input rfin out ibias vcc gnd\n.ends\n",
                                       "extracted/lna_input.spice": "* an earlier extraction\n"})
    before = snapshot(build)
    result = cestune("--build", build, "extract", environment=without_kit())
    assert_refused(result, "cestune extract: PDK_ROOT is not set")
    assert snapshot(build) == before


def test_refine_without_pdk_root_keeps_the_earlier_run(tmp_path):
    build = place(tmp_path / "build", {"sizing/sizing.json": CASES / "views" / "sizing.json",
                                       "sizing/profiles.inc": ".param lg=8n\n", "netlist/lna.spice": "* stand-in\n",
                                       "sizing/refined.json": "{}\n", "refine/iteration_1/tool.log": "earlier\n"})
    before = snapshot(build)
    result = cestune("--build", build, "refine", environment=without_kit())
    assert_refused(result, "cestune refine: PDK_ROOT is not set")
    assert snapshot(build) == before


FAILING_KLAYOUT = """#!{python}
import json, pathlib, sys
options = dict(argument.split("=", 1) for argument in sys.argv if "=" in argument)
jobs = json.loads(pathlib.Path(options["jobs"]).read_text())
pathlib.Path(jobs[0]["gds"]).write_text("half a cell")
sys.exit(3)
"""


def test_a_failed_pcell_run_leaves_nothing_of_its_own(tmp_path, monkeypatch):
    programs = tmp_path / "bin"
    programs.mkdir()
    script = programs / "klayout"
    script.write_text(FAILING_KLAYOUT.format(python=sys.executable))
    script.chmod(0o755)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PATH", str(programs))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    drawn = tmp_path / "build" / "layout" / "kitcells"
    drawn.mkdir(parents=True)
    (drawn / "npn13G2_earlier.gds").write_text("an earlier cell")
    with pytest.raises(kitcells.KitError, match="exit 3"):
        kitcells.draw([kitcells.npn13g2(3), kitcells.rppd(1.0, 5.0)], drawn / "new")
    assert sorted(path.name for path in drawn.iterdir()) == ["npn13G2_earlier.gds"]


def test_a_failed_pcell_run_in_a_fresh_folder_removes_the_folder(tmp_path, monkeypatch):
    programs = tmp_path / "bin"
    programs.mkdir()
    script = programs / "klayout"
    script.write_text(FAILING_KLAYOUT.format(python=sys.executable))
    script.chmod(0o755)
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PATH", str(programs))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(kitcells.KitError):
        kitcells.draw([kitcells.npn13g2(3)], tmp_path / "build" / "layout" / "kitcells")
    assert not (tmp_path / "build").exists()


# faults of the tool

def test_a_fault_of_the_tool_keeps_its_traceback(tmp_path):
    program = textwrap.dedent(f"""
        import sys
        import cestune.netlist
        from cestune import cli

        def broken(build):
            return 1 / 0

        cestune.netlist.run = broken
        sys.exit(cli.main(["--build", {str(tmp_path / "build")!r}, "netlist"]))
    """)
    place(tmp_path / "build", {"sizing/sizing.json": "{}\n"})
    result = run("-c", program)
    assert result.returncode == 1
    assert "Traceback" in result.stderr and "ZeroDivisionError" in result.stderr


def test_a_value_error_of_a_library_is_a_fault(tmp_path):
    program = textwrap.dedent(f"""
        import sys
        import cestune.netlist
        from cestune import cli

        def broken(build):
            import json
            json.loads("{{")

        cestune.netlist.run = broken
        sys.exit(cli.main(["--build", {str(tmp_path / "build")!r}, "netlist"]))
    """)
    place(tmp_path / "build", {"sizing/sizing.json": "{}\n"})
    result = run("-c", program)
    assert result.returncode == 1
    assert "Traceback" in result.stderr and "JSONDecodeError" in result.stderr

"""Runs of small decks through ngspice and of the benches' post scripts, shared by the bench tests."""

import contextlib
import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

from cestune import netlist, sizing

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def bench_script(name):
    """The post script benches/NAME.py as a module, with benches/ on the path for the modules it shares."""
    if str(BENCHES) not in sys.path:
        sys.path.insert(0, str(BENCHES))
    specification = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def printed(text):
    """The "name = value" lines of a post script's output as numbers."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = float(value)
    return found


def run_ngspice(folder, name, text):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result


def run_script(script, folder):
    post = subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    return printed(post.stdout)


def built_lna(folder):
    """The sizing and the netlists of the default request, written into folder/build from the project's root.

    The netlists name their source, so they are written from the folder above build as make writes them.
    """
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        raise RuntimeError("ngspice and the kit are needed for the run of lna")
    build = pathlib.Path(folder) / "build"
    sizing.run(build, None)
    with contextlib.chdir(build.parent):
        netlist.run(pathlib.Path("build"))
    return build

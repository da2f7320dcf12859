import ast
import pathlib
import subprocess
import sys

import pytest

import cestune

SIZING = pathlib.Path(cestune.__file__).parent / "sizing"


def netlist_imports(source, package="cestune.sizing"):
    """Line and module of every import of cestune.netlist in source, at the top or inside a function.

    Relative imports are resolved from package.
    """
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            parts = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            module = ".".join(parts + ([node.module] if node.module else []))
            names = [module] + [f"{module}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            if name == "cestune.netlist" or name.startswith("cestune.netlist."):
                found.append((node.lineno, name))
                break
    return found


@pytest.mark.parametrize("source", [
    "from cestune import netlist\n",
    "import cestune.netlist\n",
    "import cestune.netlist.lna as lna\n",
    "from cestune.netlist import lna, tank_check\n",
    "def render():\n    from cestune.netlist import lna\n    return lna\n",
    "import json, cestune.netlist\n",
    "from .. import netlist\n",
    "from ..netlist.lna import subcircuits\n",
])
def test_every_form_of_a_netlist_import_is_found(source):
    assert len(netlist_imports(source)) == 1


@pytest.mark.parametrize("source", [
    "from cestune import spice_format\n",
    "from cestune.sizing import tanks\n",
    "import cestune.netlists\n",
    "from . import netlist\n",
    "# from cestune import netlist\n",
    "text = 'from cestune import netlist'\n",
])
def test_other_imports_pass(source):
    assert netlist_imports(source) == []


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        netlist_imports("from cestune import (netlist\n")


def test_no_sizing_module_imports_the_netlist():
    modules = sorted(SIZING.glob("*.py"))
    assert len(modules) > 10
    found = {path.name: netlist_imports(path.read_text()) for path in modules}
    assert {name: lines for name, lines in found.items() if lines} == {}


def test_importing_the_sizing_leaves_the_netlist_unloaded():
    script = "import sys, cestune.sizing; print('cestune.netlist' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True,
                            cwd=SIZING.parents[1])
    assert result.stdout.strip() == "False"

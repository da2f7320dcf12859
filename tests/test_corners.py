import ast
import os
import pathlib
import re
import tomllib

import pytest

from cestune import corners
from cestune.sizing import passives

CASES = corners.LIMITS.parents[1] / "tests" / "cases" / "corners"


def limits_entries():
    return tomllib.loads(corners.LIMITS.read_text())["corner"]


def test_the_table_has_four_corners_in_its_order():
    assert list(corners.read()) == ["tt", "slow_cold", "slow_hot", "fast_hot"]
    assert corners.names() == ("tt", "slow_cold", "slow_hot", "fast_hot")


@pytest.mark.parametrize("entry", limits_entries(), ids=lambda entry: entry["name"])
def test_every_field_of_every_corner_as_the_limits_give_it(entry):
    corner = corners.get(entry["name"])
    assert corner.process == entry["process"]
    for kind in ("hbt", "res", "cap"):
        assert getattr(corner, kind) == entry.get(kind, "typ")
        assert corner.section(kind) == f"{kind}_{entry.get(kind, 'typ')}"
    assert corner.section("mos") == f"mos_{entry['process']}"
    assert (corner.vdd, corner.vbias, corner.temp) == (entry["vdd"], entry["params"]["vbias"], entry["temp"])
    assert corner.param("vbias") == entry["params"]["vbias"]
    assert corner.libraries() == [("cornerMOSlv.lib", f"mos_{entry['process']}"),
                                  ("cornerRES.lib", f"res_{entry.get('res', 'typ')}"),
                                  ("cornerCAP.lib", f"cap_{entry.get('cap', 'typ')}"),
                                  ("cornerHBT.lib", f"hbt_{entry.get('hbt', 'typ')}")]


def test_slow_hot_header_as_the_table_gives_it():
    assert corners.get("slow_hot").header() == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
        ".lib cornerHBT.lib hbt_wcs", ".temp 125", ".param vdd=1.35", ".param vbias=1.08"]


def test_the_typical_corner_leaves_its_sections_typical():
    assert corners.typical().name == "tt"
    assert [section for _, section in corners.typical().libraries()] == ["mos_tt", "res_typ", "cap_typ", "hbt_typ"]


def test_the_table_is_read_once():
    assert corners.table() is corners.table()
    with pytest.raises(TypeError):
        corners.table()["tt"] = None


def test_an_unset_parameter_and_an_unknown_corner_raise():
    with pytest.raises(corners.CornerError, match="vref"):
        corners.get("tt").param("vref")
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.get("nokit")
    with pytest.raises(corners.CornerError, match="kind"):
        corners.get("tt").section("dio")


# supply steps

def test_supply_steps_of_the_limits():
    assert [corners.supply_step(name) for name in corners.names()] == [0, -1, -1, 1]
    assert [corners.bias_step(name) for name in corners.names()] == [0, -1, -1, 1]
    assert corners.by_supply_step("slow_cold", 1.35, 1.5, 1.65) == 1.35
    assert corners.by_supply_step("fast_hot", 1.35, 1.5, 1.65) == 1.65
    assert corners.by_bias_step("tt", 1.08, 1.2, 1.32) == 1.2


def test_supply_steps_follow_the_table_when_the_extremes_swap():
    swapped = corners.read(CASES / "supply_swapped.toml")
    assert [corners.supply_step(name, swapped) for name in corners.NAMES] == [0, 1, 1, -1]
    assert [corners.bias_step(name, swapped) for name in corners.NAMES] == [0, 1, 1, -1]
    assert corners.by_supply_step("slow_hot", 1.35, 1.5, 1.65, swapped) == 1.65
    assert corners.by_supply_step("fast_hot", 1.35, 1.5, 1.65, swapped) == 1.35


# refused tables

@pytest.mark.parametrize("name, message", [
    ("no_corner.toml", r"no \[\[corner\]\] table"),
    ("unknown_process.toml", "corner tt has the process 'xx'"),
    ("unknown_spread.toml", "corner slow_hot has hbt = 'worst'"),
    ("vdd_missing.toml", "corner fast_hot has no vdd"),
    ("temp_text.toml", "corner tt has no numeric temp"),
    ("twice.toml", "corner tt is given twice"),
    ("garbled.toml", "not TOML"),
    ("no_such_file.toml", "cannot be read"),
    ("missing_corner.toml", "no corner slow_hot"),
    ("misspelt_corner.toml", "corner slow_hott is not one of .*, perhaps slow_hot"),
    ("vbias_missing.toml", "corner slow_cold has no params.vbias"),
    ("hbt_missing.toml", "corner slow_cold has no hbt"),
    ("process_missing.toml", "corner fast_hot has no process"),
])
def test_a_bad_table_raises_with_one_line(name, message):
    with pytest.raises(corners.CornerError, match=message) as caught:
        corners.read(CASES / name)
    assert "\n" not in str(caught.value)


# figures of the kit keyed by section

def kit_parameter(library, section, name):
    text = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / library).read_text()
    body = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL {section}", text, re.MULTILINE | re.DOTALL).group(1)
    return re.search(rf"\.param {name}\s*=\s*(\S+)", body).group(1)


@pytest.mark.parametrize("name", corners.NAMES)
def test_passive_figures_agree_with_the_kit_sections(name):
    corner = corners.get(name)
    assert passives.rppd_sheet_ohm(name) == float(kit_parameter("cornerRES.lib", corner.section("res"), "rsh_rppd"))
    area = kit_parameter("cornerCAP.lib", corner.section("cap"), "cap_carea")
    scale = float(area.split("*")[0]) if "*" in area else 1.0
    assert passives.at_corner(name).cap_scale == scale
    assert passives.at_corner(name).temperature_c == corner.temp


def test_corners_of_one_section_share_its_figures():
    assert passives.at_corner("slow_cold")[:2] == passives.at_corner("slow_hot")[:2]
    assert passives.rppd_sheet_ohm("slow_cold") == passives.rppd_sheet_ohm("slow_hot")
    assert passives.at_corner("slow_cold").temperature_c != passives.at_corner("slow_hot").temperature_c


def test_a_section_without_figures_raises():
    assert passives.section_figure({"cap_typ": 1.0}, "tt", "cap") == 1.0
    with pytest.raises(ValueError, match="cap_wcs of corner slow_cold"):
        passives.section_figure({"cap_typ": 1.0}, "slow_cold", "cap")


# a literal that names two corners or more is a table of corners kept outside this module

def corner_tables(source):
    found = []
    for node in ast.walk(ast.parse(source)):
        items = node.keys if isinstance(node, ast.Dict) else node.elts if isinstance(node, (ast.Tuple, ast.List,
                                                                                             ast.Set)) else []
        named = {item.value for item in items if isinstance(item, ast.Constant) and item.value in corners.NAMES}
        if len(named) > 1:
            found.append(node.lineno)
    return found


@pytest.mark.parametrize("source, count", [
    ('CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")\n', 1),
    ('SUPPLY = {"tt": 0, "fast_hot": 1}\n', 1),
    ('BUDGET_CORNER = "fast_hot"\n', 0),
    ('pair = ["tt", "nokit"]\n', 0),
])
def test_a_table_of_corners_is_found(source, count):
    assert len(corner_tables(source)) == count


def test_no_module_keeps_its_own_table_of_corners():
    root = pathlib.Path(corners.__file__).parent
    modules = [path for path in sorted(root.rglob("*.py")) if path.name != "corners.py"]
    assert len(modules) > 30
    found = {str(path.relative_to(root)): corner_tables(path.read_text()) for path in modules}
    assert {name: lines for name, lines in found.items() if lines} == {}


def test_a_misspelt_corner_stops_the_sizing_with_one_line(monkeypatch, tmp_path, capsys):
    from cestune import cli

    monkeypatch.setattr(corners, "LIMITS", CASES / "misspelt_corner.toml")
    corners.table.cache_clear()
    try:
        assert cli.main(["--build", str(tmp_path / "build"), "size"]) == 2
    finally:
        corners.table.cache_clear()
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "corner slow_hott is not one of" in error and "perhaps slow_hot" in error
    assert not (tmp_path / "build").exists()

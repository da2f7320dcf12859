import pathlib
import shutil

import gdstk
import pytest

from cestune import layers
from cestune.layout import gds
from cestune.layout import wide_lines

CASES = pathlib.Path(__file__).parent / "cases"

NARROW = 0.2
GRID = 0.005
UPPER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]

# Write the kit's numbers out rather than reading wide_lines.RULES: a rule moved in the product must fail a
# case, not move the case along with it.
KIT_RULES = [
    ("Metal1", "M1.e", 0.3, 0.22, 1.0, NARROW),
    ("Metal1", "M1.f", 10.0, 0.6, 10.0, NARROW),
    *[(metal, "Mn.e", 0.39, 0.24, 1.0, NARROW) for metal in UPPER_METALS],
    *[(metal, "Mn.f", 10.0, 0.6, 10.0, NARROW) for metal in UPPER_METALS],
    ("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0, 2.0),
]
KIT_RULE_IDS = [f"{metal}-{name}" for metal, name, *_ in KIT_RULES]


def write(path, shapes, marker=None):
    library = gdstk.Library()
    cell = library.new_cell("lna_input")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    if marker is not None:
        x0, y0, x1, y1 = marker
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layers.IND[0], datatype=layers.IND[1]))
    library.write_gds(path)
    return path


def pair(layer, width, space, run, neighbour=NARROW, x=0.0, y=0.0):
    """A line of width beside a neighbour at space, both run long."""
    return [(layer, (x, y, x + width, y + run)),
            (layer, (x + width + space, y, x + width + space + neighbour, y + run))]


def found(tmp_path, shapes, marker=None):
    return wide_lines.check(write(tmp_path / "case.gds", shapes, marker))


# Metal1


@pytest.mark.parametrize("space, failing", [(0.215, True), (0.225, False)])
def test_metal1_space_beside_a_wide_line(tmp_path, space, failing):
    problems = found(tmp_path, pair(layers.METAL1, 0.31, space, 1.1))
    assert [p.rule.name for p in problems] == (["M1.e"] if failing else [])
    if failing:
        assert problems[0].space == pytest.approx(space) and problems[0].run == pytest.approx(1.1)


def test_metal1_line_not_wider_than_0_3_has_no_wide_rule(tmp_path):
    assert found(tmp_path, pair(layers.METAL1, 0.29, 0.215, 1.1)) == []


@pytest.mark.parametrize("run, failing", [(0.9, False), (1.1, True)])
def test_metal1_parallel_run(tmp_path, run, failing):
    assert len(found(tmp_path, pair(layers.METAL1, 0.31, 0.215, run))) == (1 if failing else 0)


@pytest.mark.parametrize("width, space, run, failing", [
    (10.1, 0.59, 10.1, True),
    (10.1, 0.61, 10.1, False),
    (9.9, 0.59, 10.1, False),
    (10.1, 0.59, 9.9, False),
])
def test_metal1_very_wide_line(tmp_path, width, space, run, failing):
    rules = [p.rule.name for p in found(tmp_path, pair(layers.METAL1, width, space, run))]
    assert rules == (["M1.f"] if failing else [])


def test_two_wide_metal1_lines_facing_each_other(tmp_path):
    problems = found(tmp_path, pair(layers.METAL1, 0.31, 0.2, 2.0, neighbour=0.31))
    assert [p.rule.name for p in problems] == ["M1.e"]


# Metal2 to Metal5


@pytest.mark.parametrize("metal", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, failing", [(0.40, 0.235, True), (0.40, 0.245, False), (0.38, 0.235, False)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, metal, width, space, failing):
    problems = found(tmp_path, pair(layers.METALS[metal][0], width, space, 1.1, neighbour=0.2))
    assert [(p.layer, p.rule.name) for p in problems] == ([(metal, "Mn.e")] if failing else [])


@pytest.mark.parametrize("metal", UPPER_METALS)
@pytest.mark.parametrize("space, failing", [(0.59, True), (0.61, False)])
def test_upper_metal_very_wide_line(tmp_path, metal, space, failing):
    problems = found(tmp_path, pair(layers.METALS[metal][0], 10.1, space, 10.1, neighbour=0.2))
    assert [(p.layer, p.rule.name) for p in problems] == ([(metal, "Mn.f")] if failing else [])


# TopMetal2, held to TM2.bR inside the inductor marker too


@pytest.mark.parametrize("inside", [False, True], ids=["outside", "inside"])
@pytest.mark.parametrize("space, failing", [(4.9, True), (5.1, False)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, inside, space, failing):
    shapes = pair(layers.TOPMETAL2, 5.1, space, 51.0, neighbour=2.0)
    marker = (-10.0, -10.0, 30.0, 70.0) if inside else None
    problems = found(tmp_path, shapes, marker)
    assert [p.rule.name for p in problems] == (["TM2.bR"] if failing else [])


@pytest.mark.parametrize("width, run, failing", [(4.9, 51.0, False), (5.1, 49.0, False), (5.1, 51.0, True)])
def test_topmetal2_width_and_run(tmp_path, width, run, failing):
    assert len(found(tmp_path, pair(layers.TOPMETAL2, width, 4.9, run, neighbour=2.0))) == (1 if failing else 0)


def test_two_wide_topmetal2_lines_facing_each_other(tmp_path):
    problems = found(tmp_path, pair(layers.TOPMETAL2, 6.0, 3.0, 60.0, neighbour=6.0))
    assert [str(p) for p in problems] == [
        "TopMetal2 space of 3.000 um over a run of 60.000 um beside a line wider than 5 um at (7.500, 30.000), "
        "below 5 um (TM2.bR)"]


# each rule at and just past its limits


def beside(layer, width, space, run, neighbour):
    """A line of width reaching 1 um past both ends of a neighbour at space that runs along it for run.

    The line is made longer than the run because an M1.f or Mn.f line only 10 um long is not wider than
    10 um, which would hide the run limit behind the width limit.
    """
    return [(layer, (0.0, -1.0, width, run + 1.0)),
            (layer, (width + space, 0.0, width + space + neighbour, run))]


def past_every_limit(width, space, run):
    return width + GRID, space - GRID, run + GRID


@pytest.mark.parametrize("metal, name, width, space, run, neighbour", KIT_RULES, ids=KIT_RULE_IDS)
def test_one_grid_step_past_every_limit_is_caught(tmp_path, metal, name, width, space, run, neighbour):
    width, space, run = past_every_limit(width, space, run)
    problems = found(tmp_path, beside(layers.METALS[metal][0], width, space, run, neighbour))
    assert [(p.layer, p.rule.name) for p in problems] == [(metal, name)]
    assert problems[0].space == pytest.approx(space) and problems[0].run == pytest.approx(run)


@pytest.mark.parametrize("at", ["width", "space", "run"])
@pytest.mark.parametrize("metal, name, width, space, run, neighbour", KIT_RULES, ids=KIT_RULE_IDS)
def test_exactly_at_a_limit_passes(tmp_path, at, metal, name, width, space, run, neighbour):
    limits = {"width": width, "space": space, "run": run}
    case = dict(zip(limits, past_every_limit(width, space, run)))
    case[at] = limits[at]
    assert found(tmp_path, beside(layers.METALS[metal][0], neighbour=neighbour, **case)) == []


# order of several problems


@pytest.mark.parametrize("spaces", [(0.20, 0.215), (0.215, 0.20)])
def test_worst_problem_comes_first(tmp_path, spaces):
    shapes = pair(layers.METAL1, 0.31, spaces[0], 1.1) + pair(layers.METAL1, 0.31, spaces[1], 1.1, y=10.0)
    problems = found(tmp_path, shapes)
    assert [round(p.space, 3) for p in problems] == [0.2, 0.215]


@pytest.mark.parametrize("first_is_metal1", [True, False])
def test_problems_of_different_layers_are_all_reported(tmp_path, first_is_metal1):
    metal1 = pair(layers.METAL1, 0.31, 0.215, 1.1)
    topmetal2 = pair(layers.TOPMETAL2, 5.1, 3.0, 51.0, neighbour=2.0, y=10.0)
    shapes = metal1 + topmetal2 if first_is_metal1 else topmetal2 + metal1
    assert [p.layer for p in found(tmp_path, shapes)] == ["TopMetal2", "Metal1"]


# the generator's own layout


@pytest.fixture(scope="module", params=["sizing_input_example.json", "layout_sizing_variant.json"])
def generated(request, tmp_path_factory):
    build = tmp_path_factory.mktemp("layout")
    (build / "sizing").mkdir()
    shutil.copy(CASES / request.param, build / "sizing" / "sizing.json")
    return gds.run(build)


def test_generated_layout_passes(generated):
    assert wide_lines.check(generated) == []


# command line


def test_command_line_passes_a_clean_layout(tmp_path, capsys):
    path = write(tmp_path / "clean.gds", pair(layers.METAL1, 0.31, 0.225, 1.1))
    assert wide_lines.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["pass"]


def test_command_line_fails_on_a_problem(tmp_path, capsys):
    path = write(tmp_path / "narrow.gds", pair(layers.TOPMETAL2, 5.1, 4.9, 51.0, neighbour=2.0))
    assert wide_lines.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and "TopMetal2 space of 4.900 um" in lines[0] and lines[-1] == "fail"


def missing(path):
    return path


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds file")
    return path


def two_top_cells(path):
    library = gdstk.Library()
    for name in ("lna_input", "stray"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=layers.METAL1[0]))
    library.write_gds(path)
    return path


def no_metal(path):
    return write(path, [(layers.ACTIV, (0.0, 0.0, 1.0, 1.0))])


@pytest.mark.parametrize("make", [missing, garbled, two_top_cells, no_metal])
def test_command_line_cannot_check(tmp_path, capsys, make):
    path = make(tmp_path / "case.gds")
    assert wide_lines.main([str(path)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert "cannot check" in lines[0] and lines[-1] == "fail"

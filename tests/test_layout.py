import json
import math
import pathlib
import shutil

import gdstk
import numpy
import pytest

from cestune import layers
from cestune.layout import gds
from cestune.layout import checks, kitcells

CASES = pathlib.Path(__file__).parent / "cases"
PORTS = ["rfin", "out", "ibias", "vcc", "gnd"]
GRID = 0.005


@pytest.fixture(scope="session", params=["sizing_input_example.json", "layout_sizing_variant.json"])
def built(request, tmp_path_factory):
    build = tmp_path_factory.mktemp("layout")
    (build / "sizing").mkdir()
    shutil.copy(CASES / request.param, build / "sizing" / "sizing.json")
    target = gds.run(build)
    library = gdstk.read_gds(target)
    sizing = json.loads((CASES / request.param).read_text())["input"]
    return target, library, sizing


@pytest.fixture(scope="session")
def flat(built):
    _, library, _ = built
    (top,) = library.top_level()
    return top.copy("flat").flatten()


def test_one_top_cell_named_lna_input(built):
    _, library, _ = built
    assert [cell.name for cell in library.top_level()] == ["lna_input"]


def test_vertices_on_the_grid(flat):
    points = numpy.concatenate([polygon.points for polygon in flat.polygons])
    steps = points / GRID
    assert numpy.max(numpy.abs(steps - numpy.round(steps))) < 1e-6


def test_edges_manhattan_or_45_degrees(flat):
    bad = []
    for polygon in flat.polygons:
        points = polygon.points
        edges = numpy.roll(points, -1, axis=0) - points
        dx, dy = numpy.abs(edges[:, 0]), numpy.abs(edges[:, 1])
        ok = (dx < 1e-6) | (dy < 1e-6) | (numpy.abs(dx - dy) < 1e-6)
        if not numpy.all(ok):
            bad.append((polygon.layer, polygon.datatype, polygon.bounding_box()))
    assert not bad, bad[:5]


def test_each_port_labelled_once_on_metal(built):
    _, library, _ = built
    (top,) = library.top_level()
    label_layers = {value[2]: value[0] for value in layers.METALS.values()}
    found = {}
    for text in top.labels:
        key = (text.layer, text.texttype)
        if text.text in PORTS and key in label_layers:
            found.setdefault(text.text, []).append(text)
    assert sorted(found) == sorted(PORTS)
    flat = top.copy("ports").flatten()
    for name, texts in found.items():
        assert len(texts) == 1, name
        text = texts[0]
        drawing = label_layers[(text.layer, text.texttype)]
        shapes = [p for p in flat.polygons if (p.layer, p.datatype) == drawing]
        assert any(gdstk.inside([text.origin], [shape])[0] for shape in shapes), name


def test_hbt_instances_follow_the_sizing(built):
    _, library, sizing = built
    (top,) = library.top_level()
    counts = {}
    for reference in top.references:
        counts[reference.cell.name] = counts.get(reference.cell.name, 0) + 1
    for key in ("q1", "q2", "qref"):
        name = kitcells.cell_name(*kitcells.npn13g2(sizing[key]["nx"]))
        expected = sum(sizing[other]["instances"] for other in ("q1", "q2", "qref")
                       if sizing[other]["nx"] == sizing[key]["nx"])
        assert counts.get(name) == expected, key


def test_emitter_length_is_the_kit_default():
    _, parameters = kitcells.npn13g2(2)
    assert (parameters["le"], parameters["we"]) == ("0.9u", "0.07u")


def test_own_checks_pass_on_the_layout(built):
    target, _, _ = built
    assert checks.check(target) == []


def without(library, drop):
    """A flattened copy of the top cell, leaving out what drop(cell, polygon) selects."""
    (top,) = library.top_level()
    copy = gdstk.Cell("copy")
    for reference in top.references:
        child = reference.cell.copy(reference.cell.name + "_copy")
        kept = [p for p in child.polygons if not drop(reference.cell, p)]
        child.remove(*child.polygons)
        child.add(*kept)
        copy.add(gdstk.Reference(child, reference.origin, reference.rotation, reference.magnification,
                                 reference.x_reflection))
    copy.add(*top.polygons)
    copy.add(*top.labels)
    return copy.flatten()


def test_removed_guard_ring_is_caught(built):
    _, library, _ = built
    cell = without(library, lambda parent, polygon: parent.name == "lna_input_guard")
    problems = checks.guard_ring_problems(cell)
    assert problems and all("not inside a closed ptap ring" in problem for problem in problems)


def test_removed_shield_is_caught(built):
    _, library, _ = built
    cell = without(library, lambda parent, polygon: parent.name == "ls_spiral"
                   and (polygon.layer, polygon.datatype) == layers.METAL1)
    problems = checks.shield_problems(cell)
    assert len(problems) == 1 and "Metal1 covers 0%" in problems[0]


def test_missing_sizing_raises(tmp_path):
    from cestune.netlist import SizingError
    with pytest.raises(SizingError):
        gds.run(tmp_path)


def test_garbled_sizing_raises(tmp_path):
    from cestune.netlist import SizingError
    (tmp_path / "sizing").mkdir()
    example = json.loads((CASES / "sizing_input_example.json").read_text())
    example["input"]["q1"]["nx"] = 0
    (tmp_path / "sizing" / "sizing.json").write_text(json.dumps(example))
    with pytest.raises(SizingError):
        gds.run(tmp_path)


def test_kit_that_is_not_there_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kitcells.KitError):
        kitcells.draw([kitcells.npn13g2(3)], tmp_path / "cells")


def test_unknown_pcell_parameter_raises(tmp_path):
    with pytest.raises(kitcells.KitError):
        kitcells.draw([("npn13G2", {"Nx": 1, "emitter_length": "0.9u"})], tmp_path / "cells")


def test_cell_is_compact(flat):
    (x0, y0), (x1, y1) = flat.bounding_box()
    assert max(x1 - x0, y1 - y0) < 400
    assert math.isfinite(x0)

import math
import pathlib
import shutil

import gdstk
import pytest

from cestune import layers
from cestune.layout import gds
from cestune.layout import substrate_ties

CASES = pathlib.Path(__file__).parent / "cases"

NSD_BLOCK = substrate_ties.NSD_BLOCK
NSD_DRAWING = substrate_ties.NSD_DRAWING
PWELL_DRAWING = substrate_ties.PWELL_DRAWING


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x=0.0, y=0.0, contact=True, metal=True, activ=True, psd=True):
    """A 1 um square ptap with its lower left corner at (x, y)."""
    if activ:
        box(cell, layers.ACTIV, x, y, x + 1.0, y + 1.0)
    if psd:
        box(cell, layers.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        box(cell, layers.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if metal:
        box(cell, layers.METAL1, x, y, x + 1.0, y + 1.0)


def n_active(cell, x0, y0, x1, y1):
    box(cell, layers.ACTIV, x0, y0, x1, y1)


def beside_tie(reach):
    """A 1 um N+ strip whose far edge lies reach um to the right of a tie."""
    cell = gdstk.Cell("lna_input")
    tie(cell)
    n_active(cell, reach, 0.0, 1.0 + reach, 1.0)
    return cell


def problems(cell):
    return substrate_ties.check(cell)


@pytest.mark.parametrize("reach, failing", [(19.9, False), (20.0, False), (20.005, True), (20.1, True)])
def test_distance_to_the_tie(reach, failing):
    found = problems(beside_tie(reach))
    assert len(found) == (1 if failing else 0)
    if failing:
        assert found[0].distance == pytest.approx(reach, abs=0.002)
        assert found[0].x == pytest.approx(1.0 + reach, abs=0.01)


@pytest.mark.parametrize("offset, failing", [(14.13, False), (14.16, True)])
def test_distance_is_euclidean(offset, failing):
    cell = gdstk.Cell("lna_input")
    tie(cell)
    n_active(cell, 1.0 + offset - 0.5, 1.0 + offset - 0.5, 1.0 + offset, 1.0 + offset)
    assert len(problems(cell)) == (1 if failing else 0)


def test_only_the_far_part_of_a_long_area_counts():
    cell = gdstk.Cell("lna_input")
    tie(cell)
    n_active(cell, 2.0, 0.0, 30.0, 1.0)
    found = problems(cell)
    assert len(found) == 1 and found[0].distance == pytest.approx(29.0, abs=0.002)


@pytest.mark.parametrize("contact, metal", [(False, True), (True, False)], ids=["no_contact", "no_metal1"])
def test_tie_must_be_contacted_to_metal1(contact, metal):
    cell = gdstk.Cell("lna_input")
    tie(cell, contact=contact, metal=metal)
    n_active(cell, 5.0, 0.0, 6.0, 1.0)
    assert [str(p) for p in problems(cell)] == [
        "N+Activ at (5.000, 0.000) has no substrate tie contacted to Metal1 (LU.b)"]


@pytest.mark.parametrize("layer", [layers.NWELL, layers.PWELL_BLOCK], ids=["nwell", "pwell_block"])
def test_tie_outside_pwell_does_not_count(layer):
    cell = beside_tie(5.0)
    box(cell, layer, -1.0, -1.0, 2.0, 2.0)
    assert [str(p) for p in problems(cell)] == [
        "N+Activ at (5.000, 0.000) has no substrate tie contacted to Metal1 (LU.b)"]


@pytest.mark.parametrize("layer", [layers.NWELL, layers.PWELL_BLOCK], ids=["nwell", "pwell_block"])
def test_tie_under_pwell_drawing_counts(layer):
    cell = beside_tie(5.0)
    box(cell, layer, -1.0, -1.0, 2.0, 2.0)
    box(cell, PWELL_DRAWING, -0.5, -0.5, 1.5, 1.5)
    assert problems(cell) == []


def test_contacted_n_plus_is_no_tie():
    cell = gdstk.Cell("lna_input")
    tie(cell, psd=False)
    n_active(cell, 5.0, 0.0, 6.0, 1.0)
    found = problems(cell)
    assert [(p.x, p.y) for p in found] == [(0.0, 0.0), (5.0, 0.0)]
    assert all(math.isinf(p.distance) for p in found)


def test_contacted_psd_without_activ_is_no_tie():
    cell = gdstk.Cell("lna_input")
    tie(cell, activ=False)
    n_active(cell, 5.0, 0.0, 6.0, 1.0)
    assert [str(p) for p in problems(cell)] == [
        "N+Activ at (5.000, 0.000) has no substrate tie contacted to Metal1 (LU.b)"]


@pytest.mark.parametrize("layer", [layers.NWELL, layers.PWELL_BLOCK], ids=["nwell", "pwell_block"])
def test_n_active_outside_pwell_is_left_out(layer):
    cell = beside_tie(10.0)
    n_active(cell, 40.0, 0.0, 41.0, 1.0)
    box(cell, layer, 39.0, -1.0, 42.0, 2.0)
    assert problems(cell) == []


@pytest.mark.parametrize("layer", [layers.NWELL, layers.PWELL_BLOCK], ids=["nwell", "pwell_block"])
def test_n_active_under_pwell_drawing_counts(layer):
    cell = beside_tie(10.0)
    n_active(cell, 40.0, 0.0, 41.0, 1.0)
    box(cell, layer, 39.0, -1.0, 42.0, 2.0)
    box(cell, PWELL_DRAWING, 39.5, -0.5, 41.5, 1.5)
    found = problems(cell)
    assert len(found) == 1 and found[0].distance == pytest.approx(40.0, abs=0.002)


def test_activ_under_psd_or_nsd_block_is_not_n_plus():
    cell = beside_tie(10.0)
    n_active(cell, 40.0, 0.0, 41.0, 1.0)
    box(cell, NSD_BLOCK, 39.8, -0.2, 41.2, 1.2)
    n_active(cell, 50.0, 0.0, 51.0, 1.0)
    box(cell, layers.PSD, 49.8, -0.2, 51.2, 1.2)
    assert problems(cell) == []


@pytest.mark.parametrize("layer", [layers.PSD, NSD_BLOCK], ids=["psd", "nsd_block"])
def test_activ_under_nsd_drawing_is_n_plus(layer):
    cell = beside_tie(10.0)
    n_active(cell, 40.0, 0.0, 41.0, 1.0)
    box(cell, layer, 39.8, -0.2, 41.2, 1.2)
    box(cell, NSD_DRAWING, 39.9, -0.1, 41.1, 1.1)
    found = problems(cell)
    assert len(found) == 1 and found[0].distance == pytest.approx(40.0, abs=0.002)


def test_collector_contact_of_an_npn13g2_counts():
    """An npn13G2's own substrate ring has no contacts, so the collector strip needs a tie nearby."""
    cell = gdstk.Cell("lna_input")
    tie(cell)
    x0, y0 = 30.0, 0.0
    ring = gdstk.boolean(gdstk.rectangle((x0 - 3.15, y0 - 3.13), (x0 + 3.15, y0 + 3.58)),
                         gdstk.rectangle((x0 - 2.65, y0 - 2.63), (x0 + 2.65, y0 + 3.08)), "not",
                         layer=layers.ACTIV[0], datatype=layers.ACTIV[1])
    cell.add(*ring)
    box(cell, layers.PSD, x0 - 3.35, y0 - 3.33, x0 + 3.35, y0 - 2.43)
    box(cell, layers.PSD, x0 - 3.35, y0 + 2.88, x0 + 3.35, y0 + 3.78)
    box(cell, layers.PSD, x0 - 3.35, y0 - 2.43, x0 - 2.45, y0 + 2.88)
    box(cell, layers.PSD, x0 + 2.45, y0 - 2.43, x0 + 3.35, y0 + 2.88)
    box(cell, NSD_BLOCK, x0 - 0.975, y0 - 2.43, x0 + 0.975, y0 + 0.94)
    n_active(cell, x0 - 0.925, y0 + 0.98, x0 + 0.925, y0 + 1.28)
    found = problems(cell)
    assert len(found) == 1 and found[0].y == pytest.approx(y0 + 1.13, abs=0.2)

    tie(cell, x0 + 4.0, y0)
    assert problems(cell) == []


def test_tie_ring_around_the_area():
    cell = gdstk.Cell("lna_input")
    outer = gdstk.rectangle((-21.0, -21.0), (21.0, 21.0))
    inner = gdstk.rectangle((-20.0, -20.0), (20.0, 20.0))
    for layer, grow in ((layers.ACTIV, 0.0), (layers.PSD, 0.2), (layers.METAL1, 0.0)):
        ring = gdstk.boolean(gdstk.offset(outer, grow), gdstk.offset(inner, -grow), "not",
                             layer=layer[0], datatype=layer[1])
        cell.add(*ring)
    box(cell, layers.CONT, -20.58, -0.08, -20.42, 0.08)
    n_active(cell, -0.5, -0.5, 0.5, 0.5)
    assert problems(cell) == []


@pytest.mark.parametrize("reaches", [(21.0, 23.0), (23.0, 21.0)])
def test_farthest_area_comes_first(reaches):
    cell = gdstk.Cell("lna_input")
    tie(cell)
    n_active(cell, reaches[0], 0.0, 1.0 + reaches[0], 1.0)
    n_active(cell, -reaches[1], 0.0, 1.0 - reaches[1], 1.0)
    found = problems(cell)
    assert [round(p.distance, 2) for p in found] == [23.0, 21.0]


def test_layout_without_n_active_raises():
    cell = gdstk.Cell("lna_input")
    tie(cell)
    with pytest.raises(substrate_ties.CheckError):
        problems(cell)


# the generator's own layout


@pytest.fixture(scope="module", params=["sizing_input_example.json", "layout_sizing_variant.json"])
def generated(request, tmp_path_factory):
    build = tmp_path_factory.mktemp("layout")
    (build / "sizing").mkdir()
    shutil.copy(CASES / request.param, build / "sizing" / "sizing.json")
    return gds.run(build)


def test_generated_layout_passes(generated):
    assert substrate_ties.check(generated) == []


# command line


def write(path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    library.write_gds(path)
    return path


def test_command_line_passes_and_fails(tmp_path, capsys):
    assert substrate_ties.main([str(write(tmp_path / "near.gds", beside_tie(19.9)))]) == 0
    assert capsys.readouterr().out.splitlines() == ["pass"]

    assert substrate_ties.main([str(write(tmp_path / "far.gds", beside_tie(20.1)))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["substrate ties: N+Activ at (21.100, 0.500) lies 20.100 um from the nearest substrate tie, "
                     "above 20 um (LU.b)", "fail"]


def missing(path):
    return path


def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds file")
    return path


def two_top_cells(path):
    stray = gdstk.Cell("stray")
    tie(stray)
    return write(path, beside_tie(5.0), stray)


@pytest.mark.parametrize("make", [missing, garbled, two_top_cells])
def test_command_line_cannot_check(tmp_path, capsys, make):
    path = make(tmp_path / "case.gds")
    assert substrate_ties.main([str(path)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert "cannot check" in lines[0] and lines[-1] == "fail"

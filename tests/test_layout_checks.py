import gdstk
import pytest

from cestune import layers
from cestune.layout import checks, guard
from cestune.layout.route import Box, label, rect, stack
from cestune.layout.spiral import draw_spiral

INNER = Box(-2.0, -2.0, 6.0, 4.0)


def hbt(cell, x, y):
    rect(cell, checks.TRANS, Box(x, y, x + 2.0, y + 1.0))


def ring(cell, gap=0.0, grounded=True, contacts=True):
    """A four-sided ring around INNER on Activ, pSD and Metal1; the right side stops gap short of the top."""
    for layer, margin in ((layers.ACTIV, 0.0), (layers.PSD, 0.2), (layers.METAL1, 0.2)):
        inner = INNER.grown(-margin)
        width = 0.8 + 2 * margin
        outer = inner.grown(width)
        rect(cell, layer, Box(outer.x0, outer.y0, outer.x1, inner.y0))
        rect(cell, layer, Box(outer.x0, inner.y1, outer.x1, outer.y1))
        rect(cell, layer, Box(outer.x0, inner.y0, inner.x0, inner.y1))
        rect(cell, layer, Box(inner.x1, inner.y0, outer.x1, inner.y1 - gap))
    if contacts:
        guard.contact_row(cell, INNER.x0, INNER.x1, INNER.y0 - 0.4, True)
    if grounded:
        label(cell, "Metal1", "gnd", INNER.x0 - 0.4, INNER.centre[1])
    return cell


def problems(cell):
    return checks.guard_ring_problems(checks.load(cell))


def test_closed_ring_passes():
    cell = ring(gdstk.Cell("closed"))
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == []


def test_ring_just_closed_passes():
    cell = ring(gdstk.Cell("just_closed"), gap=0.0)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == []


def test_ring_with_a_5nm_gap_is_caught():
    cell = ring(gdstk.Cell("gap"), gap=0.005)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == ["npn13G2 at (0.000, 0.000) is not inside a closed ptap ring"]


def test_gap_in_metal_alone_is_caught():
    cell = ring(gdstk.Cell("metal_gap"))
    hbt(cell, 0.0, 0.0)
    flat = checks.load(cell)
    cut = gdstk.rectangle((INNER.x1 - 0.5, 1.0), (INNER.x1 + 1.5, 1.005))
    metal = [p for p in flat.polygons if (p.layer, p.datatype) == layers.METAL1]
    flat.remove(*metal)
    for polygon in gdstk.boolean(metal, cut, "not", layer=layers.METAL1[0], datatype=layers.METAL1[1]):
        flat.add(polygon)
    assert len(checks.guard_ring_problems(flat)) == 1


def test_hbt_outside_the_ring_is_caught():
    cell = ring(gdstk.Cell("outside"))
    hbt(cell, 0.0, 0.0)
    hbt(cell, 10.0, 0.0)
    assert problems(cell) == ["npn13G2 at (10.000, 0.000) is not inside a closed ptap ring"]


def test_hbt_across_the_ring_is_caught():
    cell = ring(gdstk.Cell("across"))
    hbt(cell, 5.5, 0.0)
    assert len(problems(cell)) == 1


@pytest.mark.parametrize("order", [(0.0, 10.0), (10.0, 0.0)])
def test_each_hbt_judged_on_its_own(order):
    cell = ring(gdstk.Cell(f"order_{order[0]:g}"))
    for x in order:
        hbt(cell, x, 0.0)
    assert problems(cell) == ["npn13G2 at (10.000, 0.000) is not inside a closed ptap ring"]


def test_ring_without_ground_is_caught():
    cell = ring(gdstk.Cell("floating"), grounded=False)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == ["npn13G2 at (0.000, 0.000): its ring is not tied to gnd"]


def test_ring_grounded_through_vias_passes():
    cell = ring(gdstk.Cell("through_vias"), grounded=False)
    hbt(cell, 0.0, 0.0)
    stack(cell, Box(INNER.x0 - 0.8, 0.0, INNER.x0, 0.8), "Metal1", "Metal3")
    label(cell, "Metal3", "gnd", INNER.x0 - 0.4, 0.4)
    assert problems(cell) == []


def test_ring_without_contacts_is_caught():
    cell = ring(gdstk.Cell("no_contacts"), contacts=False)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == [f"npn13G2 at (0.000, 0.000): its ring has fewer than {checks.MINIMUM_CONTACTS} contacts"]


def test_no_hbt_raises():
    with pytest.raises(checks.CheckError):
        problems(ring(gdstk.Cell("empty")))


# shields


def spiral_cell(shield=True, grounded=True, keep_below=None):
    spiral = draw_spiral("spiral", 6.0, 2.1, 72.32, 2, shield=shield)
    cell = spiral.cell.copy("shielded")
    if keep_below is not None:
        metal = [p for p in cell.polygons if (p.layer, p.datatype) == layers.METAL1]
        cell.remove(*metal)
        window = gdstk.rectangle((-1000, -1000), (1000, keep_below))
        cell.add(*gdstk.boolean(metal, window, "and", layer=layers.METAL1[0], datatype=layers.METAL1[1]))
    if grounded and spiral.shield_tie is not None:
        label(cell, "Metal1", "gnd", *spiral.shield_tie.position)
    return cell


def coverage(cell):
    turns = gdstk.boolean(checks.shapes(cell, layers.TOPMETAL2), checks.shapes(cell, layers.IND), "and")
    outline = gdstk.Polygon(checks.ring_hull(turns))
    shield = gdstk.boolean(checks.shapes(cell, layers.METAL1), outline, "and")
    return checks.area(shield) / outline.area()


def test_grounded_shield_passes():
    assert checks.shield_problems(spiral_cell()) == []


def test_spiral_without_shield_is_caught():
    found = checks.shield_problems(spiral_cell(shield=False))
    assert len(found) == 1 and "Metal1 covers 0%" in found[0]


def test_floating_shield_is_caught():
    found = checks.shield_problems(spiral_cell(grounded=False))
    assert len(found) == 1 and "not tied to gnd" in found[0]


def cut_for(target):
    low, high = -70.0, 70.0
    for _ in range(40):
        middle = (low + high) / 2
        if coverage(spiral_cell(keep_below=middle)) < target:
            low = middle
        else:
            high = middle
    return low, high


def test_shield_coverage_limit():
    below, above = cut_for(checks.SHIELD_COVERAGE)
    just_short = spiral_cell(keep_below=below)
    just_enough = spiral_cell(keep_below=above)
    assert coverage(just_short) < checks.SHIELD_COVERAGE <= coverage(just_enough)
    assert len(checks.shield_problems(just_short)) == 1
    assert checks.shield_problems(just_enough) == []


def test_no_spiral_raises():
    cell = ring(gdstk.Cell("no_spiral"))
    hbt(cell, 0.0, 0.0)
    with pytest.raises(checks.CheckError):
        checks.shield_problems(checks.load(cell))


def test_missing_layout_raises(tmp_path):
    with pytest.raises(checks.CheckError):
        checks.check(tmp_path / "absent.gds")


def test_garbled_layout_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a gds file")
    with pytest.raises(checks.CheckError):
        checks.check(path)


def test_command_line_fails_on_a_problem(tmp_path, capsys):
    cell = ring(gdstk.Cell("lna_input"), gap=0.005)
    hbt(cell, 0.0, 0.0)
    spiral = spiral_cell()
    cell.add(gdstk.Reference(spiral, (100.0, 0.0)))
    library = gdstk.Library()
    library.add(cell, spiral)
    path = tmp_path / "open_ring.gds"
    library.write_gds(path)
    assert checks.main([str(path)]) == 1
    assert "not inside a closed ptap ring" in capsys.readouterr().out


def test_command_line_fails_when_it_cannot_check(tmp_path, capsys):
    assert checks.main([str(tmp_path / "absent.gds")]) == 2
    assert "cannot check" in capsys.readouterr().out

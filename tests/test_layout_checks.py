import gdstk
import pytest

from cestune import layers
from cestune.layout import checks, guard
from cestune.layout.route import Box, around, label, rect, stack
from cestune.layout.spiral import draw_spiral

INNER = Box(-2.0, -2.0, 6.0, 4.0)


def hbt(cell, x, y):
    rect(cell, checks.TRANS, Box(x, y, x + 2.0, y + 1.0))


def ring(cell, gap=0.0, grounded=True, contacts=None, whole=False, hole=INNER):
    """A ring around hole on Activ, pSD and Metal1, drawn in one piece or as four sides meeting edge to edge.

    The right side stops gap short of the top side and runs into it when gap is negative. contacts is the
    number of contacts along the bottom side, a full row when None.
    """
    for layer, margin in ((layers.ACTIV, 0.0), (layers.PSD, 0.2), (layers.METAL1, 0.2)):
        inner = hole.grown(-margin)
        width = 0.8 + 2 * margin
        outer = inner.grown(width)
        if whole:
            cell.add(*gdstk.boolean(gdstk.rectangle((outer.x0, outer.y0), (outer.x1, outer.y1)),
                                    gdstk.rectangle((inner.x0, inner.y0), (inner.x1, inner.y1)), "not",
                                    layer=layer[0], datatype=layer[1]))
            continue
        rect(cell, layer, Box(outer.x0, outer.y0, outer.x1, inner.y0))
        rect(cell, layer, Box(outer.x0, inner.y1, outer.x1, outer.y1))
        rect(cell, layer, Box(outer.x0, inner.y0, inner.x0, inner.y1))
        rect(cell, layer, Box(inner.x1, inner.y0, outer.x1, inner.y1 - gap))

    if contacts is None:
        guard.contact_row(cell, hole.x0, hole.x1, hole.y0 - 0.4, True)
    else:
        pitch = guard.CONT + guard.CONT_SPACE
        for k in range(contacts):
            rect(cell, layers.CONT, around(hole.x0 + guard.CONT / 2 + k * pitch, hole.y0 - 0.4, guard.CONT))

    if grounded:
        label(cell, "Metal1", "gnd", hole.x0 - 0.4, hole.centre[1])
    return cell


def problems(cell):
    return checks.guard_ring_problems(checks.load(cell))


@pytest.mark.parametrize("whole, gap", [(True, 0.0), (False, -0.4)], ids=["one_piece", "side_into_top"])
def test_closed_ring_passes(whole, gap):
    cell = ring(gdstk.Cell("closed"), gap=gap, whole=whole)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == []


@pytest.mark.parametrize("gap", [0.0, -0.005], ids=["edge_to_edge", "5nm_overlap"])
def test_ring_just_closed_passes(gap):
    cell = ring(gdstk.Cell("just_closed"), gap=gap)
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


@pytest.mark.parametrize("contacts", [0, 3])
def test_ring_with_too_few_contacts_is_caught(contacts):
    cell = ring(gdstk.Cell("few_contacts"), contacts=contacts)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == ["npn13G2 at (0.000, 0.000): its ring has fewer than 4 contacts"]


def test_ring_with_four_contacts_passes():
    cell = ring(gdstk.Cell("four_contacts"), contacts=4)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == []


def test_contact_off_the_ring_does_not_count():
    cell = ring(gdstk.Cell("contact_inside"), contacts=3)
    hbt(cell, 0.0, 0.0)
    rect(cell, layers.CONT, around(4.0, 2.5, guard.CONT))
    assert problems(cell) == ["npn13G2 at (0.000, 0.000): its ring has fewer than 4 contacts"]


OUTER_HOLE = INNER.grown(2.0)


@pytest.mark.parametrize("inner_is_grounded", [True, False], ids=["inner_grounded", "outer_grounded"])
def test_nested_rings_need_one_grounded_ring_with_enough_contacts(inner_is_grounded):
    cell = gdstk.Cell("nested")
    ring(cell, grounded=inner_is_grounded, contacts=3 if inner_is_grounded else None)
    ring(cell, grounded=not inner_is_grounded, contacts=None if inner_is_grounded else 3, hole=OUTER_HOLE)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == ["npn13G2 at (0.000, 0.000): its ring has fewer than 4 contacts"]


@pytest.mark.parametrize("inner_is_grounded", [True, False], ids=["inner_grounded", "outer_grounded"])
def test_nested_rings_pass_on_the_grounded_ring(inner_is_grounded):
    cell = gdstk.Cell("nested")
    ring(cell, grounded=inner_is_grounded, contacts=None if inner_is_grounded else 3)
    ring(cell, grounded=not inner_is_grounded, contacts=3 if inner_is_grounded else None, hole=OUTER_HOLE)
    hbt(cell, 0.0, 0.0)
    assert problems(cell) == []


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
    below, above = cut_for(0.4)
    just_short = spiral_cell(keep_below=below)
    just_enough = spiral_cell(keep_below=above)
    assert coverage(just_short) < 0.4 <= coverage(just_enough)
    assert len(checks.shield_problems(just_short)) == 1
    assert checks.shield_problems(just_enough) == []


@pytest.mark.parametrize("target, failing", [(0.39, True), (0.41, False)])
def test_shield_coverage_either_side_of_the_limit(target, failing):
    found = checks.shield_problems(spiral_cell(keep_below=cut_for(target)[1]))
    if failing:
        assert len(found) == 1 and found[0].endswith(": Metal1 covers 39% of the spiral, below 40%")
    else:
        assert found == []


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

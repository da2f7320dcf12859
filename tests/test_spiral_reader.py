import gdstk
import klayout.db as db
import pytest

from cestune import layers
from cestune.extract import spiral_reader
from cestune.layout import spiral as layout_spiral
from spiral_shorts import bridge_turns

LS = (8.0, 2.1, 60.0, 2)
TANK = (10.0, 2.1, 150.0, 3)


def copy_of(key, name="spiral"):
    return layout_spiral.draw_spiral(name, *key)


def add(cell, pair, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=pair[0], datatype=pair[1]))


def add_vias(cell, x0, y0):
    for i in range(2):
        for j in range(2):
            add(cell, layers.TOPVIA2, x0 + 0.5 + 1.96 * i, y0 + 0.5 + 1.96 * j,
                x0 + 1.4 + 1.96 * i, y0 + 1.4 + 1.96 * j)


# clean spirals

def test_clean_spiral_is_not_shorted():
    reading = spiral_reader.read_spiral(copy_of(TANK).cell, "spiral")
    assert (reading.turns, reading.crossings, reading.shorted, reading.reasons) == (3, 2, False, [])
    assert reading.spice_parameters() == "w=10u s=2.1u d=150u nr_r=3"
    assert set(reading.pins) == {"LA", "LB"}


def test_every_kind_of_source_reads_the_same(tmp_path):
    spiral = copy_of(LS)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(spiral.cell)
    path = tmp_path / "spiral.gds"
    library.write_gds(path)
    layout = db.Layout()
    layout.read(str(path))
    readings = [spiral_reader.read_spiral(source, "spiral") for source in (spiral.cell, library, path, str(path), layout)]
    assert len({(r.w, r.s, r.d, r.turns, r.shorted) for r in readings}) == 1


def test_spiral_placed_in_a_larger_cell():
    spiral = copy_of(LS)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(spiral.cell, (200.0, 100.0)))
    reading = spiral_reader.read_spiral(top, "top")
    assert (reading.w, reading.s, reading.d, reading.turns) == (8.0, 2.1, 60.0, 2)


@pytest.mark.parametrize("rotation", [0.5, 1.0, 1.5])
def test_turned_spiral_reads_the_same(rotation):
    spiral = copy_of(TANK)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(spiral.cell, (50.0, -20.0), rotation=rotation * 3.141592653589793))
    reading = spiral_reader.read_spiral(top, "top")
    assert (reading.w, reading.s, reading.d, reading.turns) == (10.0, 2.1, 150.0, 3)


# shorts

def test_topmetal2_bridge_across_two_turns_is_flagged():
    spiral = copy_of(LS)
    add(spiral.cell, layers.TOPMETAL2, 37.0, -2.0, 41.0, 2.0)
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.shorted
    assert reading.turns == 1
    assert any("both ends" in reason for reason in reading.reasons)


@pytest.mark.parametrize("key, inner_turn", [(LS, 0), (TANK, 0), (TANK, 1)])
def test_planted_bridge_is_flagged(key, inner_turn):
    spiral = copy_of(key)
    bridge_turns(spiral, inner_turn)
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.shorted
    assert reading.turns == key[3] - 1


@pytest.mark.parametrize("inner_turn", [-1, 1, 2])
def test_bridge_needs_two_turns(inner_turn):
    with pytest.raises(ValueError):
        bridge_turns(copy_of(LS), inner_turn)


def test_topmetal2_bridge_closing_a_gap_is_flagged():
    spiral = copy_of(LS)
    gap_left = spiral.pins["LA"].box[0][0] + 8.0
    add(spiral.cell, layers.TOPMETAL2, gap_left - 0.5, -38.0, gap_left + 2.6, -30.0)
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.shorted
    assert any("closed ring" in reason for reason in reading.reasons)


def test_topmetal1_bridge_with_vias_across_non_adjacent_turns_is_flagged():
    spiral = copy_of(TANK)
    add(spiral.cell, layers.TOPMETAL1, 78.0, -5.0, 107.0, 0.0)
    add_vias(spiral.cell, 78.0, -5.0)
    add_vias(spiral.cell, 102.0, -5.0)
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.turns == 3
    assert reading.shorted
    assert reading.crossings == 3


def test_topmetal1_bridge_without_vias_is_no_short():
    spiral = copy_of(TANK)
    add(spiral.cell, layers.TOPMETAL1, 78.0, -5.0, 107.0, 0.0)
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert not reading.shorted


# missing or garbled input

def test_missing_marker_raises():
    spiral = copy_of(LS)
    spiral.cell.filter([layers.IND], remove=True)
    with pytest.raises(ValueError, match="marker"):
        spiral_reader.read_spiral(spiral.cell, "spiral")


def test_no_topmetal2_inside_marker_raises():
    spiral = copy_of(LS)
    spiral.cell.filter([layers.TOPMETAL2], remove=True)
    with pytest.raises(ValueError, match="TopMetal2"):
        spiral_reader.read_spiral(spiral.cell, "spiral")


def test_no_pin_boxes_raises():
    spiral = copy_of(LS)
    spiral.cell.filter([layers.IND_PIN], remove=True)
    with pytest.raises(ValueError, match="pin"):
        spiral_reader.read_spiral(spiral.cell, "spiral")


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a layout" * 7)
    with pytest.raises(ValueError):
        spiral_reader.read_spiral(path, "spiral")


@pytest.mark.parametrize("source", [42, None, {"cell": "spiral"}])
def test_unreadable_source_raises(source):
    with pytest.raises(ValueError):
        spiral_reader.read_spiral(source, "spiral")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        spiral_reader.read_spiral(tmp_path / "none.gds", "spiral")


def test_unknown_cell_raises():
    library = gdstk.Library()
    library.add(copy_of(LS).cell)
    with pytest.raises(ValueError, match="no cell"):
        spiral_reader.read_spiral(library, "nokit")


def test_two_markers_need_a_choice():
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(copy_of(LS, "small").cell, (0.0, 0.0)))
    top.add(gdstk.Reference(copy_of(TANK, "large").cell, (400.0, 0.0)))
    with pytest.raises(ValueError, match="2 inductor markers"):
        spiral_reader.read_spiral(top, "top")
    turns = sorted(reading.turns for reading in spiral_reader.read_spirals(top, "top"))
    assert turns == [2, 3]


# smallest width and space in both orders, and the diameter's limit

def strips(widths, gaps, arm_end=200.0):
    """Vertical TopMetal2 strips with pins at the bottom; the first carries a long arm across the top."""
    cell = gdstk.Cell("strips")
    add(cell, layers.IND, -50.0, 0.0, 250.0, 300.0)
    x = 10.0
    for index, width in enumerate(widths):
        add(cell, layers.TOPMETAL2, x, -1.0, x + width, 100.0)
        add(cell, layers.IND_PIN, x, -1.0, x + width, 1.0)
        if index == 0:
            add(cell, layers.TOPMETAL2, x, 100.0, x + width, 156.0)
            add(cell, layers.TOPMETAL2, 5.0, 146.0, arm_end, 156.0)
        if index < len(gaps):
            x += width + gaps[index]
    return cell


@pytest.mark.parametrize("widths", [(6.0, 8.0, 7.0), (8.0, 6.0, 7.0), (7.0, 8.0, 6.0)])
def test_width_is_the_smallest_in_any_order(widths):
    reading = spiral_reader.read_spiral(strips(widths, (4.0, 3.0)), "strips")
    assert reading.w == pytest.approx(6.0)
    assert reading.turns == 3


@pytest.mark.parametrize("gaps", [(4.0, 3.0), (3.0, 4.0)])
def test_space_is_the_smallest_in_any_order(gaps):
    reading = spiral_reader.read_spiral(strips((6.0, 6.0, 6.0), gaps), "strips")
    assert reading.s == pytest.approx(3.0)


def test_diameter_just_above_zero_is_read():
    # extent 5 to 35.01 is 30.01 um; less 2 (n - 1) s = 6 and 2 n w = 24 leaves 0.01 um
    reading = spiral_reader.read_spiral(strips((6.0, 6.0), (3.0,), arm_end=35.01), "strips")
    assert reading.d == pytest.approx(0.01, abs=1e-6)


def test_diameter_at_zero_raises():
    with pytest.raises(ValueError, match="diameter"):
        spiral_reader.read_spiral(strips((6.0, 6.0), (3.0,), arm_end=35.0), "strips")

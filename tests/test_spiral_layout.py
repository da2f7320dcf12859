import gdstk
import klayout.db as db
import pytest

from cestune import layers
from cestune.extract import spiral_reader
from cestune.layout import spiral as layout_spiral

GEOMETRIES = [(8.0, 2.1, 60.0, 2), (10.0, 2.1, 150.0, 3), (5.0, 2.1, 40.0, 1), (8.0, 2.1, 90.0, 4)]


@pytest.fixture(scope="module", params=GEOMETRIES, ids=lambda key: "w{}_s{}_d{}_n{}".format(*key))
def drawn(request):
    return request.param, layout_spiral.draw_spiral("spiral", *request.param)


def nanometres(value):
    return round(value * 1000)


def region(cell, pair):
    result = db.Region()
    for polygon in cell.get_polygons(layer=pair[0], datatype=pair[1]):
        result.insert(db.Polygon([db.Point(nanometres(x), nanometres(y)) for x, y in polygon.points]))
    return result


# grid and angles

def test_every_vertex_on_5nm_grid(drawn):
    _, spiral = drawn
    for polygon in spiral.cell.get_polygons():
        for x, y in polygon.points:
            for value in (x, y):
                assert abs(value * 1000 - nanometres(value)) < 1e-6
                assert nanometres(value) % 5 == 0


def test_every_edge_is_manhattan_or_exactly_45_degrees(drawn):
    _, spiral = drawn
    for polygon in spiral.cell.get_polygons():
        points = [(nanometres(x), nanometres(y)) for x, y in polygon.points]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            dx, dy = abs(x1 - x0), abs(y1 - y0)
            assert dx == 0 or dy == 0 or dx == dy


# read back

def test_turns_read_back(drawn):
    key, spiral = drawn
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.turns == key[3]
    assert not reading.shorted
    assert reading.crossings == key[3] - 1


def test_width_space_diameter_read_back_within_half_percent(drawn):
    key, spiral = drawn
    reading = spiral_reader.read_spiral(spiral.cell, "spiral")
    assert reading.w == pytest.approx(key[0], rel=0.005)
    assert reading.s == pytest.approx(key[1], rel=0.005)
    assert reading.d == pytest.approx(key[2], rel=0.005)


# kit rules the generator must keep

def test_vias_enclosed_by_both_top_metals(drawn):
    _, spiral = drawn
    vias = region(spiral.cell, layers.TOPVIA2)
    assert not vias.is_empty()
    grown = vias.sized(500)
    assert (grown - region(spiral.cell, layers.TOPMETAL1)).is_empty()
    assert (grown - region(spiral.cell, layers.TOPMETAL2)).is_empty()
    assert vias.width_check(900).is_empty() and vias.space_check(1060).is_empty()


def test_top_metal_width_and_space(drawn):
    _, spiral = drawn
    topmetal2 = region(spiral.cell, layers.TOPMETAL2).merged()
    topmetal1 = region(spiral.cell, layers.TOPMETAL1).merged()
    assert topmetal2.width_check(2000).is_empty() and topmetal2.space_check(2000).is_empty()
    assert topmetal1.width_check(1640).is_empty() and topmetal1.space_check(1640).is_empty()


def test_shield_width_and_space_without_acute_corners(drawn):
    _, spiral = drawn
    metal1 = region(spiral.cell, layers.METAL1).merged()
    assert metal1.width_check(160).is_empty()
    assert metal1.space_check(220).is_empty()


# shield

def test_shield_has_no_loop_around_the_centre(drawn):
    _, spiral = drawn
    metal1 = region(spiral.cell, layers.METAL1).merged()
    assert all(polygon.holes() == 0 for polygon in metal1.each())
    outside = metal1.bbox().enlarged(1000)
    free = db.Region(outside) - metal1
    centre = db.Region(db.Box(-1, -1, 1, 1))
    reaching = free.interacting(centre)
    assert reaching.count() == 1
    assert reaching.bbox() == outside


def test_closed_frame_would_be_caught():
    frame = db.Region(db.Box(-50000, -50000, 50000, 50000)) - db.Region(db.Box(-47000, -47000, 47000, 47000))
    assert any(polygon.holes() == 1 for polygon in frame.merged().each())
    free = db.Region(frame.bbox().enlarged(1000)) - frame
    assert free.interacting(db.Region(db.Box(-1, -1, 1, 1))).bbox() != frame.bbox().enlarged(1000)


def test_shield_tie_leaves_the_marker(drawn):
    _, spiral = drawn
    (x0, y0), (x1, y1) = spiral.shield_tie.box
    marker = db.Region(db.Polygon([db.Point(nanometres(x), nanometres(y)) for x, y in spiral.marker]))
    tie = db.Region(db.Box(nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1)))
    assert (tie & marker).area() == 0
    assert not (tie & region(spiral.cell, layers.METAL1)).is_empty()
    assert spiral.shield_tie.layer == layers.METAL1


def test_without_shield_there_is_no_metal1():
    spiral = layout_spiral.draw_spiral("bare", 8.0, 2.1, 60.0, 2, shield=False)
    assert spiral.cell.get_polygons(layer=layers.METAL1[0], datatype=layers.METAL1[1]) == []
    assert spiral.shield_tie is None


# pins and texts

def test_pins_outside_the_marker_on_their_metal(drawn):
    _, spiral = drawn
    marker = db.Region(db.Polygon([db.Point(nanometres(x), nanometres(y)) for x, y in spiral.marker]))
    assert set(spiral.pins) == {"LA", "LB"}
    for pin in spiral.pins.values():
        (x0, y0), (x1, y1) = pin.box
        box = db.Region(db.Box(nanometres(x0), nanometres(y0), nanometres(x1), nanometres(y1)))
        assert (box & marker).area() == 0
        assert (box - region(spiral.cell, pin.layer)).is_empty()
        assert x0 <= pin.position[0] <= x1 and y0 <= pin.position[1] <= y1
    assert spiral.pins["LA"].layer == layers.TOPMETAL1
    assert spiral.pins["LB"].layer == layers.TOPMETAL2


def test_texts_only_on_inductor_and_text_layers(drawn):
    _, spiral = drawn
    found = {(label.layer, label.texttype, label.text) for label in spiral.cell.labels}
    assert found == {(*layers.IND_LABEL, "LA"), (*layers.IND_LABEL, "LB"), (*layers.TEXT, "inductor2")}


def test_pin_texts_inside_pin_boxes(drawn):
    _, spiral = drawn
    boxes = region(spiral.cell, layers.IND_PIN)
    assert boxes.count() == 2
    for label in spiral.cell.labels:
        if (label.layer, label.texttype) == layers.IND_LABEL:
            x, y = label.origin
            assert not boxes.interacting(db.Region(db.Box(nanometres(x) - 1, nanometres(y) - 1,
                                                          nanometres(x) + 1, nanometres(y) + 1))).is_empty()


# inputs

@pytest.mark.parametrize("args", [
    (8.0025, 2.1, 60.0, 2),
    (8.0, 2.1, 60.005, 2),
    (1.995, 2.1, 60.0, 2),
    (30.0, 2.1, 200.0, 2),
    (8.0, 2.1, 343.82, 2),
    (8.0, 1.995, 60.0, 2),
    (8.0, 2.1, 60.0, 0),
    (8.0, 2.1, 60.0, 2.0),
    (8.0, float("nan"), 60.0, 2),
    ("8", 2.1, 60.0, 2),
])
def test_bad_geometry_raises(args):
    with pytest.raises(ValueError):
        layout_spiral.draw_spiral("bad", *args)


@pytest.mark.parametrize("args", [(2.0, 2.1, 60.0, 2), (29.995, 2.1, 200.0, 2), (8.0, 2.0, 60.0, 2),
                                  (8.0, 2.1, 343.8, 2)])
def test_limits_themselves_are_drawn(args):
    spiral = layout_spiral.draw_spiral("edge", *args)
    assert min(y for _, y in spiral.marker) >= -200.0


def test_diagonal_sides_stay_within_30um():
    spiral = layout_spiral.draw_spiral("wide", 29.995, 2.1, 200.0, 2)
    topmetal2 = region(spiral.cell, layers.TOPMETAL2).merged()
    assert topmetal2.sized(-15000).is_empty()
    assert not topmetal2.sized(-14990).is_empty()


@pytest.mark.parametrize("w, s, turns", [(8.0, 2.1, 2), (10.0, 2.1, 3), (8.0, 2.1, 4)])
def test_minimum_diameter_is_exact(w, s, turns):
    smallest = layout_spiral.minimum_diameter(w, s, turns)
    layout_spiral.draw_spiral("smallest", w, s, smallest, turns)
    with pytest.raises(ValueError, match="too small"):
        layout_spiral.draw_spiral("smaller", w, s, round(smallest - 0.01, 2), turns)


def test_cell_writes_and_reads_as_gds(tmp_path):
    spiral = layout_spiral.draw_spiral("spiral", 8.0, 2.1, 60.0, 2)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(spiral.cell)
    path = tmp_path / "spiral.gds"
    library.write_gds(path)
    reading = spiral_reader.read_spiral(path, "spiral")
    assert (reading.w, reading.s, reading.d, reading.turns) == (8.0, 2.1, 60.0, 2)

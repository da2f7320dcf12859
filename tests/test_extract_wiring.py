import pytest

from cestune.extract import wiring
from cestune.extract.deck import DeckNetlist, Device
from cestune.extract.writer import NetNames
from cestune.extract import wiring_capacitors


def rectangle(layer, width, height, x=0.0, y=0.0):
    return wiring.Shape(layer, [(x, y), (x, y + height), (x + width, y + height), (x + width, y)])


# Hand calculation with eps = 4.1 eps0 = 36.302 aF/um. Metal1: CAMET1SUB 37 aF/um2 gives h = 0.98114 um,
# t/h = 0.42807, fringe 1.40 eps (t/h)^0.222 = 42.097 aF/um. A 10 um by 2 um rectangle holds
# 20 um2 x 37 aF/um2 + 24 um x 42.097 aF/um = 0.740 fF + 1.0103 fF.
METAL1_10_BY_2 = 1.7503e-15
# TopMetal2 sits 0.98114 + 0.42 + 9.77 = 11.1711 um above the substrate: 3.2496 aF/um2 and, with
# t/h = 0.26855, 37.957 aF/um. A 20 um by 10 um rectangle holds 0.64993 fF + 60 um x 37.957 aF/um = 2.2774 fF.
TOPMETAL2_20_BY_10 = 2.9274e-15


def test_metal1_rectangle_by_hand():
    assert wiring.net_capacitance([rectangle("Metal1", 10, 2)]) == pytest.approx(METAL1_10_BY_2, rel=0.005)


def test_topmetal2_rectangle_by_hand():
    assert wiring.net_capacitance([rectangle("TopMetal2", 20, 10)]) == pytest.approx(TOPMETAL2_20_BY_10,
                                                                                       rel=0.005)


def test_shapes_of_a_net_add_up():
    shapes = [rectangle("Metal1", 10, 2), rectangle("TopMetal2", 20, 10, x=50)]
    assert wiring.net_capacitance(shapes) == pytest.approx(METAL1_10_BY_2 + TOPMETAL2_20_BY_10, rel=0.005)


def test_hole_takes_area_and_adds_edge():
    plate = rectangle("Metal1", 10, 10)
    plate.holes.append([(4, 4), (4, 6), (6, 6), (6, 4)])
    assert plate.area() == pytest.approx(96.0)
    assert plate.perimeter() == pytest.approx(48.0)


def test_higher_metals_have_less_area_capacitance():
    values = [wiring.area_capacitance(metal) for metal in wiring.process.ORDER]
    assert values == sorted(values, reverse=True)
    assert values[0] == pytest.approx(37e-6)


def test_unknown_layer_raises():
    with pytest.raises(wiring.GeometryError):
        wiring.net_capacitance([rectangle("Metal9", 1, 1)])
    with pytest.raises(wiring.GeometryError):
        wiring.fringe_capacitance("Poly")


GEOMETRY = """cell lna_input
device $1 npn13G2 0.0 0.0
net a
poly Metal1 0 0 0 2 10 2 10 0
net b
poly TopMetal2 0 0 0 10 20 10 20 0
hole TopMetal2 5 5 5 6 6 6 6 5
net empty
end
"""


def write(tmp_path, text):
    path = tmp_path / "shapes.geometry"
    path.write_text(text)
    return path


def test_reads_geometry(tmp_path):
    geometry = wiring.read_geometry(write(tmp_path, GEOMETRY))
    assert geometry.cell == "lna_input"
    assert geometry.devices == {"$1": ("npn13G2", 0.0, 0.0)}
    assert [shape.layer for shape in geometry.nets["a"]] == ["Metal1"]
    assert geometry.nets["b"][0].holes == [[(5, 5), (5, 6), (6, 6), (6, 5)]]
    assert geometry.nets["empty"] == []


@pytest.mark.parametrize("old, new", [
    ("poly Metal1", "poly Metal9"),
    ("0 0 0 2 10 2 10 0", "0 0 0 2 10 2 10"),
    # three corners are the least that makes a shape
    ("0 0 0 2 10 2 10 0", "0 0 0 2"),
    ("0 0 0 2 10 2 10 0", "0 0 0 2 ten 2 10 0"),
    ("hole TopMetal2", "hole Metal1"),
    ("net a\n", ""),
    ("end\n", ""),
    ("cell lna_input\n", ""),
    ("end\n", "end\nnet late\n"),
    ("net empty", "netz empty"),
    ("device $1 npn13G2 0.0 0.0", "device $1 npn13G2 zero 0.0"),
    ("device $1 npn13G2 0.0 0.0", "device $1 npn13G2 0.0"),
])
def test_garbled_geometry_raises(tmp_path, old, new):
    assert old in GEOMETRY
    with pytest.raises(wiring.GeometryError):
        wiring.read_geometry(write(tmp_path, GEOMETRY.replace(old, new, 1)))


def test_triangle_is_a_shape(tmp_path):
    geometry = wiring.read_geometry(write(tmp_path, GEOMETRY.replace("0 0 0 2 10 2 10 0", "0 0 0 2 10 0")))
    assert geometry.nets["a"][0].area() == pytest.approx(10.0)


def test_missing_geometry_raises(tmp_path):
    with pytest.raises(wiring.GeometryError):
        wiring.read_geometry(tmp_path / "absent.geometry")


def names_for(*nets):
    netlist = DeckNetlist("lna_input", ["a", "gnd"])
    netlist.devices.append(Device("R$1", "rppd", tuple(nets), {}))
    return NetNames(netlist, ["a", "gnd"])


def test_net_without_shapes_gives_no_capacitor(tmp_path):
    geometry = wiring.read_geometry(write(tmp_path, GEOMETRY))
    capacitors = wiring_capacitors(geometry, names_for("b", "empty", "gnd"))
    assert [net for net, _ in capacitors] == ["a", "b"]
    assert capacitors[0][1] == pytest.approx(METAL1_10_BY_2, rel=0.005)


def test_ground_gets_no_capacitor_to_itself(tmp_path):
    text = GEOMETRY.replace("net b\n", "net gnd\n")
    geometry = wiring.read_geometry(write(tmp_path, text))
    capacitors = wiring_capacitors(geometry, names_for("x", "empty", "gnd"))
    assert [net for net, _ in capacitors] == ["a"]


def test_metal_on_no_device_is_listed_and_left_out(tmp_path, capsys):
    geometry = wiring.read_geometry(write(tmp_path, GEOMETRY))
    capacitors = wiring_capacitors(geometry, names_for("x", "empty", "gnd"))
    assert [net for net, _ in capacitors] == ["a"]
    assert "net b" in capsys.readouterr().err

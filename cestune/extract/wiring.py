"""Wiring capacitance of extracted nets to the substrate.

Every metal shape of a net contributes its area times the area capacitance of its metal plus its perimeter times
a fringe capacitance. The area capacitance of Metal1 is CAMET1SUB of the SG13G2 Process Specification
(section 2.17). The specification gives no substrate figure for the upper metals, so their plate height is the
Metal1 height implied by CAMET1SUB plus the metal and isolator thicknesses of section 2.16 up to the metal's bottom.
The fringe per unit edge length is half of the edge term of the Sakurai-Tamaru expression for a line over a plane
("Simple formulas for two- and three-dimensional capacitances", IEEE Trans. Electron Devices, 1983):

    C / length = eps (1.15 w / h + 2.80 (t / h)^0.222)

The plate term is taken from the plate height alone (eps / h) so that Metal1 keeps the measured CAMET1SUB.
Coupling between nets and the shielding of one metal by another are not modelled.
"""

import math
import pathlib
from dataclasses import dataclass, field

from cestune import process

PERMITTIVITY = process.EPSILON_0 * process.EPSILON_OXIDE
METAL1_HEIGHT = PERMITTIVITY / process.AREA_CAP[("Metal1", "substrate")]


class GeometryError(ValueError):
    pass


def plate_height(metal):
    """Height of the bottom of a metal above the substrate, in metres."""
    if metal not in process.ORDER:
        raise GeometryError(f"no capacitance figures for layer {metal!r}")
    if metal == "Metal1":
        return METAL1_HEIGHT
    return METAL1_HEIGHT + process.THICKNESS["Metal1"] + process.oxide_between("Metal1", metal)


def area_capacitance(metal):
    """Capacitance to the substrate per area, F/m2."""
    if metal == "Metal1":
        return process.AREA_CAP[("Metal1", "substrate")]
    return PERMITTIVITY / plate_height(metal)


def fringe_capacitance(metal):
    """Capacitance to the substrate per edge length, F/m."""
    height = plate_height(metal)
    ratio = process.THICKNESS[metal] / height
    return PERMITTIVITY * 1.40 * ratio ** 0.222


@dataclass
class Shape:
    layer: str
    hull: list
    holes: list = field(default_factory=list)

    def area(self):
        return abs(signed_area(self.hull)) - sum(abs(signed_area(hole)) for hole in self.holes)

    def perimeter(self):
        return outline_length(self.hull) + sum(outline_length(hole) for hole in self.holes)


def signed_area(points):
    total = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        total += x0 * y1 - x1 * y0
    return total / 2


def outline_length(points):
    return sum(math.dist(a, b) for a, b in zip(points, points[1:] + points[:1]))


def shape_capacitance(shape):
    """Capacitance of one shape to the substrate, in farads; coordinates in micrometres."""
    area = shape.area() * 1e-12
    perimeter = shape.perimeter() * 1e-6
    return area * area_capacitance(shape.layer) + perimeter * fringe_capacitance(shape.layer)


def net_capacitance(shapes):
    return sum(shape_capacitance(shape) for shape in shapes)


@dataclass
class Geometry:
    cell: str
    nets: dict
    devices: dict


def read_geometry(path):
    """Read the net shapes written by netgeometry.lvs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GeometryError(f"no net shapes at {path}")
    cell, nets, devices = None, {}, {}
    current = None
    finished = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        where = f"{path}:{number}"
        kind = tokens[0]
        if finished:
            raise GeometryError(f"{where}: text after the end line")
        if kind == "cell" and len(tokens) == 2:
            cell = tokens[1]
        elif kind == "device" and len(tokens) == 5:
            try:
                devices[tokens[1]] = (tokens[2], float(tokens[3]), float(tokens[4]))
            except ValueError:
                raise GeometryError(f"{where}: garbled device position") from None
        elif kind == "net" and len(tokens) == 2:
            current = nets.setdefault(tokens[1], [])
        elif kind in ("poly", "hole") and len(tokens) >= 8 and len(tokens) % 2 == 0:
            if current is None:
                raise GeometryError(f"{where}: a shape before any net")
            if tokens[1] not in process.ORDER:
                raise GeometryError(f"{where}: shape on unknown layer {tokens[1]!r}")
            try:
                values = [float(token) for token in tokens[2:]]
            except ValueError:
                raise GeometryError(f"{where}: garbled coordinates") from None
            points = list(zip(values[0::2], values[1::2]))
            if kind == "poly":
                current.append(Shape(tokens[1], points))
            elif not current or current[-1].layer != tokens[1]:
                raise GeometryError(f"{where}: a hole without its polygon")
            else:
                current[-1].holes.append(points)
        elif kind == "end" and len(tokens) == 1:
            finished = True
        else:
            raise GeometryError(f"{where}: can't read {line!r}")
    if cell is None or not finished:
        raise GeometryError(f"{path}: incomplete net shapes (no cell line or no end line)")
    return Geometry(cell, nets, devices)

"""Lumped model of the octagonal spiral drawn in the topology of the kit's inductor2.

The geometry is given as the kit's LVS deck reports it: trace width w, spacing s, inner diameter d
(across the flats of the innermost turn, inner edge) and the number of turns, all lengths in metres.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np

from cestune import process

# current-sheet coefficients of an octagonal spiral (Mohan et al., "Simple Accurate Expressions for
# Planar Spiral Inductances", IEEE JSSC 34(10), 1999, section on the current-sheet approximation)
C1_OCTAGON = 1.07
C2_OCTAGON = 2.29
C3_OCTAGON = 0.0
C4_OCTAGON = 0.19

TAN_22_5 = math.sqrt(2.0) - 1.0
CORNERS = ("minimum", "typical", "maximum")
CENTRE_FREQUENCY = 2.165e9


@dataclass(frozen=True)
class Geometry:
    w: float
    s: float
    d: float
    turns: int

    def __post_init__(self):
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"spiral {name} must be a positive length in metres, got {value!r}")
        if not isinstance(self.turns, int) or isinstance(self.turns, bool) or self.turns < 1:
            raise ValueError(f"spiral turns must be a positive integer, got {self.turns!r}")
        if self.w > 1e-3 or self.d > 1e-2:
            raise ValueError("spiral lengths look like micrometres; give them in metres")

    @property
    def pitch(self):
        return self.w + self.s

    @property
    def outer_diameter(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    def apothems(self, k):
        """Inner and outer half-width across the flats of turn k (0 is the innermost)."""
        inner = self.d / 2 + k * self.pitch
        return inner, inner + self.w


def inductance_current_sheet(geometry):
    """Low-frequency inductance in henry from the current-sheet expression."""
    d_in, d_out = geometry.d, geometry.outer_diameter
    d_avg = (d_in + d_out) / 2
    rho = (d_out - d_in) / (d_out + d_in)
    return (process.MU_0 * geometry.turns ** 2 * d_avg * C1_OCTAGON / 2
            * (math.log(C2_OCTAGON / rho) + C3_OCTAGON * rho + C4_OCTAGON * rho ** 2))


def thickness_correction(geometry, thickness=None):
    """Drop of the partial self inductances from a thin strip to a bar of the given thickness.

    The current-sheet expression treats each trace as a sheet of zero thickness. Greenhouse's bar formula
    2 l (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l)), summed over the eight sides of every turn, shows
    how much a trace of finite thickness t lowers the inductance. For TopMetal2 (3 um) at w 8 um, s 2.1 um,
    d 60 um and 2 turns it is 6.2 percent of the current-sheet value, so it is subtracted rather than ignored.
    """
    if thickness is None:
        thickness = process.THICKNESS["TopMetal2"]
    total = 0.0
    for k in range(geometry.turns):
        inner, outer = geometry.apothems(k)
        side = 2 * TAN_22_5 * (inner + outer) / 2
        total += 8 * (self_inductance_bar(side, geometry.w, 0.0)
                      - self_inductance_bar(side, geometry.w, thickness))
    return total


def inductance(geometry):
    """Low-frequency inductance in henry: the current sheet less the thickness correction."""
    return inductance_current_sheet(geometry) - thickness_correction(geometry)


GREENHOUSE_LIMIT = 0.05


def disagreement(model, reference):
    """Relative difference of an inductance from its reference, |model - reference| / reference."""
    for name, value in (("model", model), ("reference", reference)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} inductance must be a positive number of henries, got {value!r}")
    return abs(model - reference) / reference


def check_inductance(geometry, limit=GREENHOUSE_LIMIT):
    """The model's inductance against the Greenhouse summation; raises beyond the limit."""
    difference = disagreement(inductance(geometry), inductance_greenhouse(geometry))
    if difference > limit:
        raise ValueError(f"spiral inductance is {100 * difference:.1f} percent off the Greenhouse summation")
    return difference


# greenhouse summation

def octagon_segments(apothem):
    """The eight sides of a regular octagon as (start, end) pairs, counter-clockwise."""
    half = apothem * TAN_22_5
    corners = []
    for k in range(8):
        angle = -math.pi / 2 + k * math.pi / 4
        normal = np.array([math.cos(angle), math.sin(angle)])
        tangent = np.array([-normal[1], normal[0]])
        middle = apothem * normal
        corners.append((middle - half * tangent, middle + half * tangent))
    return corners


def self_inductance_bar(length, width, thickness):
    """Greenhouse's self inductance of a straight rectangular bar."""
    gmd = width + thickness
    return process.MU_0 / (2 * math.pi) * length * (math.log(2 * length / gmd) + 0.50049 + gmd / (3 * length))


def mutual_parallel_offset(first, second, width):
    """Mutual inductance of two parallel straight segments, in closed form.

    With F(z) = z asinh(z / D) - sqrt(z^2 + D^2), M = mu0 / (4 pi) (F(q1 - p0) - F(q0 - p0) - F(q1 - p1) + F(q0 - p1))
    for extents [p0, p1] and [q0, q1] along the common axis. D is the geometric mean distance of two equal
    side-by-side traces of the given width, which is slightly below their centre distance.
    """
    (a0, a1), (b0, b1) = first, second
    direction = (a1 - a0) / np.linalg.norm(a1 - a0)
    normal_offset = (b0 - a0) - np.dot(b0 - a0, direction) * direction
    distance = float(np.linalg.norm(normal_offset))
    if width > 0:
        ratio = width / distance
        distance *= math.exp(-(ratio ** 2 / 12 + ratio ** 4 / 60 + ratio ** 6 / 168))

    p0, p1 = 0.0, float(np.dot(a1 - a0, direction))
    q0, q1 = float(np.dot(b0 - a0, direction)), float(np.dot(b1 - a0, direction))
    sign = 1.0
    if q1 < q0:
        q0, q1, sign = q1, q0, -1.0

    def primitive(z):
        return z * math.asinh(z / distance) - math.sqrt(z * z + distance * distance)

    total = primitive(q1 - p0) - primitive(q0 - p0) - primitive(q1 - p1) + primitive(q0 - p1)
    return sign * process.MU_0 / (4 * math.pi) * total


GAUSS_POINTS, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(32)
GAUSS_POINTS = (GAUSS_POINTS + 1) / 2
GAUSS_WEIGHTS = GAUSS_WEIGHTS / 2


def mutual_neumann(first, second):
    """Mutual inductance of two straight filaments by the Neumann double integral.

    Filaments that share an end are integrated in coordinates centred on that end (the Duffy split of the
    unit square into two triangles), which turns the 1 / r singularity into two smooth line integrals.
    Other pairs use 32 by 32 point Gauss-Legendre quadrature.
    """
    (a0, a1), (b0, b1) = first, second
    da, db = a1 - a0, b1 - b0
    dot = float(np.dot(da, db))
    if abs(dot) < 1e-30:
        return 0.0

    scale = max(np.linalg.norm(da), np.linalg.norm(db))
    shared = None
    for pa, ea in ((a0, da), (a1, -da)):
        for pb, eb in ((b0, db), (b1, -db)):
            if np.linalg.norm(pa - pb) < 1e-9 * scale:
                shared = (ea, eb)
    if shared is not None:
        ea, eb = shared
        t = GAUSS_POINTS
        outward = np.linalg.norm(ea[None, :] - t[:, None] * eb[None, :], axis=1)
        inward = np.linalg.norm(t[:, None] * ea[None, :] - eb[None, :], axis=1)
        value = float(np.sum(GAUSS_WEIGHTS / outward) + np.sum(GAUSS_WEIGHTS / inward))
    else:
        points_a = a0[None, :] + GAUSS_POINTS[:, None] * da[None, :]
        points_b = b0[None, :] + GAUSS_POINTS[:, None] * db[None, :]
        distance = np.linalg.norm(points_a[:, None, :] - points_b[None, :, :], axis=2)
        value = float(GAUSS_WEIGHTS @ (1.0 / distance) @ GAUSS_WEIGHTS)
    return process.MU_0 / (4 * math.pi) * dot * value


@functools.lru_cache(maxsize=32)
def inductance_greenhouse(geometry, thickness=None):
    """Low-frequency inductance in henry by a Greenhouse summation over the turns taken as closed octagons.

    Every side is a straight segment on the centre line of its trace. Parallel sides use the aligned-filament
    formula with a geometric mean distance, the 45 degree and 135 degree pairs the Neumann integral.
    The crossings, the gaps and the leads are left out.
    """
    if thickness is None:
        thickness = process.THICKNESS["TopMetal2"]
    segments = []
    for k in range(geometry.turns):
        inner, outer = geometry.apothems(k)
        segments.extend(octagon_segments((inner + outer) / 2))

    total = 0.0
    for i, first in enumerate(segments):
        length = float(np.linalg.norm(first[1] - first[0]))
        total += self_inductance_bar(length, geometry.w, thickness)
        for second in segments[i + 1:]:
            da = first[1] - first[0]
            db = second[1] - second[0]
            cross = da[0] * db[1] - da[1] * db[0]
            if abs(cross) < 1e-9 * np.linalg.norm(da) * np.linalg.norm(db):
                total += 2 * mutual_parallel_offset(first, second, geometry.w)
            else:
                total += 2 * mutual_neumann(first, second)
    return total


def inductance_filaments(geometry, across=4, through=3, thickness=None):
    """Low-frequency inductance from a partial-inductance summation over sub-filaments of every trace.

    Each trace is split into across by through parallel bars of equal section that carry equal currents,
    so L = sum of all partial inductances over the square of the bar count. Unlike the Greenhouse
    summation above, the thickness enters through the mutual terms between the bars.
    """
    if thickness is None:
        thickness = process.THICKNESS["TopMetal2"]
    segments = []
    for k in range(geometry.turns):
        inner, _ = geometry.apothems(k)
        for i in range(across):
            apothem = inner + (i + 0.5) * geometry.w / across
            for j in range(through):
                height = (j + 0.5) * thickness / through
                for start, end in octagon_segments(apothem):
                    segments.append((np.append(start, height), np.append(end, height)))

    bar_width, bar_thickness = geometry.w / across, thickness / through
    total = 0.0
    for i, first in enumerate(segments):
        da = first[1] - first[0]
        total += self_inductance_bar(float(np.linalg.norm(da)), bar_width, bar_thickness)
        for second in segments[i + 1:]:
            db = second[1] - second[0]
            if np.linalg.norm(np.cross(da, db)) < 1e-9 * np.linalg.norm(da) * np.linalg.norm(db):
                total += 2 * mutual_parallel_offset(first, second, 0.0)
            else:
                total += 2 * mutual_neumann(first, second)
    return total / (across * through) ** 2


# series resistance

def skin_depth(resistivity, frequency):
    """delta = sqrt(rho / (pi f mu0))."""
    return math.sqrt(resistivity / (math.pi * frequency * process.MU_0))


def skin_factor(metal, frequency):
    """AC over DC resistance of a trace of the metal at 27 C and typical sheet resistance.

    R_ac / R_dc = t / (delta (1 - exp(-t / delta))), with the resistivity rho = R_sheet t of the metal.
    """
    if frequency <= 0:
        return 1.0
    thickness = process.THICKNESS[metal]
    delta = skin_depth(process.SHEET[metal].typical * thickness, frequency)
    return thickness / (delta * (1 - math.exp(-thickness / delta)))


def trace_squares(geometry):
    """Squares of TopMetal2 in the turns and of TopMetal1 in the crossings and the inner lead.

    The TopMetal2 length is the centre-line perimeter of every turn. TopMetal1 carries the crossings between
    adjacent turns (2 w + s long each) and the inner lead from the innermost turn to the outer edge of the
    outermost one. The leads beyond the outermost turn belong to the wiring of the cell above.
    """
    length_tm2 = 0.0
    for k in range(geometry.turns):
        inner, outer = geometry.apothems(k)
        length_tm2 += 16 * TAN_22_5 * (inner + outer) / 2
    length_tm1 = (geometry.turns - 1) * (2 * geometry.w + geometry.s)
    length_tm1 += (geometry.turns - 1) * geometry.pitch + geometry.w
    return length_tm2 / geometry.w, length_tm1 / geometry.w


def scale(metal, corner, temperature_c):
    """Sheet resistance at the corner and temperature over the typical one at 27 C."""
    if corner not in CORNERS:
        raise ValueError(f"unknown metal corner {corner!r}, expected one of {CORNERS}")
    return process.sheet_resistance(metal, corner, temperature_c) / process.SHEET[metal].typical


def resistance(geometry, frequency=0.0, corner="typical", temperature_c=process.T_NOMINAL_C):
    """Series resistance in ohm at a frequency, metal corner and temperature.

    The skin factor is taken at the typical resistivity at 27 C and the whole resistance then scales with
    the sheet resistance, so that corner and temperature factors hold at every frequency. This is a
    deliberate simplification: a higher resistivity deepens the skin, so the slow and hot figures are high.
    """
    squares_tm2, squares_tm1 = trace_squares(geometry)
    tm2 = squares_tm2 * process.SHEET["TopMetal2"].typical * skin_factor("TopMetal2", frequency)
    tm1 = squares_tm1 * process.SHEET["TopMetal1"].typical * skin_factor("TopMetal1", frequency)
    return (tm2 * scale("TopMetal2", corner, temperature_c)
            + tm1 * scale("TopMetal1", corner, temperature_c))


# oxide capacitance

def topmetal2_area(geometry):
    """Area of the TopMetal2 turns: a regular octagon of apothem a has the area 8 tan(22.5 deg) a^2."""
    area = 0.0
    for k in range(geometry.turns):
        inner, outer = geometry.apothems(k)
        area += 8 * TAN_22_5 * (outer ** 2 - inner ** 2)
    return area


def oxide_capacitance(geometry):
    """Plate capacitance in farad from the TopMetal2 turns to the Metal1 shield, taken as a solid plate."""
    thickness = process.oxide_between("Metal1", "TopMetal2")
    return process.EPSILON_0 * process.EPSILON_OXIDE * topmetal2_area(geometry) / thickness


# lumped model

@dataclass(frozen=True)
class Lumped:
    inductance: float
    resistance_dc: float
    resistance: float
    capacitance_end: float
    frequency: float


def lumped(geometry, frequency=CENTRE_FREQUENCY, corner="typical", temperature_c=process.T_NOMINAL_C):
    """Series L and R at the frequency, and the oxide capacitance at each end (half the total)."""
    return Lumped(
        inductance=inductance(geometry),
        resistance_dc=resistance(geometry, 0.0, corner, temperature_c),
        resistance=resistance(geometry, frequency, corner, temperature_c),
        capacitance_end=oxide_capacitance(geometry) / 2,
        frequency=frequency,
    )


def from_micrometres(w, s, d, turns):
    """Geometry from the sizing's units (micrometres)."""
    return Geometry(w * 1e-6, s * 1e-6, d * 1e-6, turns)

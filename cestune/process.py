"""Process figures of SG13G2 that the project's own models and extraction use.

Each value is taken from the SG13G2 Process Specification (Rev. 1.2), section 2.13 for sheet resistances and
temperature coefficients, section 2.16 for layer and isolator thicknesses and section 2.17 for parasitic
area capacitances. Sheet resistances are in ohm per square, thicknesses in metres, capacitances in F/m2.
"""

from dataclasses import dataclass

EPSILON_0 = 8.8541878128e-12
MU_0 = 4e-7 * 3.141592653589793
# relative permittivity of the silicon dioxide isolators
EPSILON_OXIDE = 4.1
# the specification's sheet resistances are measured at room temperature
T_NOMINAL_C = 27.0


@dataclass(frozen=True)
class Sheet:
    minimum: float
    typical: float
    maximum: float
    tc1: float


# RSTM1, RSTM2, RSMET1 to RSMET5 with TC1RSTM1, TC1RSTM2, TC1RSMETx
SHEET = {
    "Metal1": Sheet(0.085, 0.110, 0.135, 3400e-6),
    "Metal2": Sheet(0.073, 0.088, 0.103, 3500e-6),
    "Metal3": Sheet(0.073, 0.088, 0.103, 3500e-6),
    "Metal4": Sheet(0.073, 0.088, 0.103, 3500e-6),
    "Metal5": Sheet(0.073, 0.088, 0.103, 3500e-6),
    "TopMetal1": Sheet(0.015, 0.018, 0.021, 3700e-6),
    "TopMetal2": Sheet(0.0075, 0.011, 0.0145, 3800e-6),
}

# TMET1 to TMET5, TTM1, TTM2
THICKNESS = {
    "Metal1": 420e-9,
    "Metal2": 490e-9,
    "Metal3": 490e-9,
    "Metal4": 490e-9,
    "Metal5": 490e-9,
    "TopMetal1": 2000e-9,
    "TopMetal2": 3000e-9,
}

# isolator below each metal: TILD1 to TILD4, TILDTM1, TILTM2
ISOLATOR_BELOW = {
    "Metal2": 540e-9,
    "Metal3": 540e-9,
    "Metal4": 540e-9,
    "Metal5": 540e-9,
    "TopMetal1": 850e-9,
    "TopMetal2": 2800e-9,
}
# TILD0, Metal1 over Activ and field
ISOLATOR_METAL1 = 640e-9

ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# CAMET1SUB, CAMET1ACT and the plate capacitances between neighbouring metals (CAMETx/y, CATOPMET1, CATOPMET2)
AREA_CAP = {
    ("Metal1", "substrate"): 37e-18 / 1e-12,
    ("Metal1", "Activ"): 59e-18 / 1e-12,
    ("Metal1", "Metal2"): 68e-18 / 1e-12,
    ("Metal2", "Metal3"): 68e-18 / 1e-12,
    ("Metal3", "Metal4"): 68e-18 / 1e-12,
    ("Metal4", "Metal5"): 68e-18 / 1e-12,
    ("Metal5", "TopMetal1"): 42.5e-18 / 1e-12,
    ("TopMetal1", "TopMetal2"): 13e-18 / 1e-12,
}


def oxide_between(lower, upper):
    """Isolator thickness from the top of metal lower to the bottom of metal upper, in metres."""
    first, last = ORDER.index(lower), ORDER.index(upper)
    if last <= first:
        raise ValueError(f"{upper} does not lie above {lower}")
    total = 0.0
    for name in ORDER[first + 1:last + 1]:
        total += ISOLATOR_BELOW[name]
    for name in ORDER[first + 1:last]:
        total += THICKNESS[name]
    return total


def sheet_resistance(metal, corner="typical", temperature_c=T_NOMINAL_C):
    """Sheet resistance of a metal at a process corner and temperature, in ohm per square."""
    sheet = SHEET[metal]
    value = {"minimum": sheet.minimum, "typical": sheet.typical, "maximum": sheet.maximum}[corner]
    return value * (1 + sheet.tc1 * (temperature_c - T_NOMINAL_C))

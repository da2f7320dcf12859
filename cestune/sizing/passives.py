"""Drawn sizes of cap_cmim and rppd from the figures of the kit's ngspice models.

cap_cmim: the typical corner of the kit's capacitor library gives 1.5 fF/um2 of plate (cap_carea) and
0.04 fF/um of edge (CJSW of cmim_core). rppd: the typical corner of the kit's resistor library gives a body
sheet resistance of 260 ohm/sq (rsh_rppd), and the rppd subcircuit adds a head resistance of 35 ohm um
(rzspec) divided by the width at each end. rsil: 7 ohm/sq (rsh_rsil) with a head of 4.5 ohm um at each end,
and a temperature coefficient of 3100 ppm/K, near that of the top metals, so it is the partner of a spiral's
DC resistance.
"""

import functools
import math
from typing import NamedTuple

from scipy.optimize import brentq

from cestune import corners

CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
CMIM_GRID_UM = 0.005
CMIM_MINIMUM_UM = 1.14
# the kit's cmim PCell draws up to 8 pF in one device
CMIM_MAXIMUM_PF = 8.0

RPPD_SHEET_OHM = 260.0
# the rppd subcircuit widens the body by 0.006 um and its r3_cmc model by xw = 0.006 um again; an ngspice op
# of the kit's model agrees with this within 0.1 percent, while 0.006 um alone reads 1.2 percent high
RPPD_WIDTH_DELTA_UM = 0.012
RPPD_HEAD_OHM_UM = 35.0
RPPD_MINIMUM_WIDTH_UM = 0.5
RPPD_MINIMUM_LENGTH_UM = 0.5
RPPD_GRID_UM = 0.01

RSIL_SHEET_OHM = 7.0
# weff of the rsil subcircuit adds 0.01 um and xw of its r3_cmc model 0.01 um more
RSIL_WIDTH_DELTA_UM = 0.02
RSIL_HEAD_OHM_UM = 4.5
RSIL_MINIMUM_WIDTH_UM = 0.5
RSIL_MINIMUM_LENGTH_UM = 0.5

# cap_carea of each capacitor section over that of cap_typ
MIM_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}
# rsh_rppd of each resistor section
RPPD_SHEET_BY_SECTION = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}
# metal corner of the project's spiral that goes with each resistor section
SPIRAL_METAL = {"res_typ": "typical", "res_wcs": "maximum", "res_bcs": "minimum"}


class Passives(NamedTuple):
    """MIM scale, spiral metal corner and temperature at a corner of the table."""

    cap_scale: float
    metal: str
    temperature_c: float


def section_figure(table, corner, kind):
    section = corners.get(corner).section(kind)
    if section not in table:
        raise ValueError(f"no figure for the kit section {section} of corner {corner}")
    return table[section]


@functools.cache
def at_corner(corner):
    return Passives(section_figure(MIM_SCALE, corner, "cap"), section_figure(SPIRAL_METAL, corner, "res"),
                    corners.get(corner).temp)


@functools.cache
def rppd_sheet_ohm(corner):
    """rppd body sheet resistance of the corner's resistor section."""
    return section_figure(RPPD_SHEET_BY_SECTION, corner, "res")


def on_grid(value, grid):
    return round(round(value / grid) * grid, 6)


def cmim_capacitance(w_um, l_um):
    return CMIM_AREA_F_PER_UM2 * w_um * l_um + CMIM_EDGE_F_PER_UM * 2 * (w_um + l_um)


def cmim(c_pf):
    """A square cap_cmim on the 5 nm grid whose capacitance is nearest c_pf; returns w_um, l_um, c_pf."""
    if not 0 < c_pf <= CMIM_MAXIMUM_PF:
        raise ValueError(f"cap_cmim of {c_pf} pF cannot be drawn as one device")
    side = brentq(lambda x: cmim_capacitance(x, x) - c_pf * 1e-12, 0.0, 1e4)
    w_um = max(on_grid(side, CMIM_GRID_UM), CMIM_MINIMUM_UM)
    return {"w_um": w_um, "l_um": w_um, "c_pf": round(cmim_capacitance(w_um, w_um) * 1e12, 5)}


def cmim_repeated(c_pf):
    """cmim(c_pf), or equal repeated units of it where one device cannot draw c_pf.

    A repeated cap carries count, the w_um and l_um of one unit, and c_pf for all units together.
    """
    if not 0 < c_pf:
        raise ValueError(f"cap_cmim of {c_pf} pF cannot be drawn")
    if c_pf <= CMIM_MAXIMUM_PF:
        return cmim(c_pf)
    count = math.ceil(c_pf / CMIM_MAXIMUM_PF)
    unit = cmim(c_pf / count)
    return {"w_um": unit["w_um"], "l_um": unit["l_um"], "c_pf": round(unit["c_pf"] * count, 5), "count": count}


class Film(NamedTuple):
    """A kit resistor drawn as one unbent body with a head at each end."""

    name: str
    sheet_ohm: float
    width_delta_um: float
    head_ohm_um: float
    minimum_width_um: float
    minimum_length_um: float
    digits: int

    def resistance(self, w_um, l_um, sheet_ohm=None):
        sheet = self.sheet_ohm if sheet_ohm is None else sheet_ohm
        return sheet * l_um / (w_um + self.width_delta_um) + 2 * self.head_ohm_um / w_um

    def drawn(self, ohm, w_um):
        """An unbent resistor of width w_um whose length on the 10 nm grid gives the resistance nearest ohm."""
        if w_um < self.minimum_width_um:
            raise ValueError(f"{self.name} width {w_um} um is below {self.minimum_width_um} um")
        head = 2 * self.head_ohm_um / w_um
        if not ohm > head:
            raise ValueError(f"{self.name} of {ohm} ohm is below the head resistance of {head:.{self.digits - 1}f} ohm "
                             f"at w {w_um} um")
        l_um = on_grid((ohm - head) * (w_um + self.width_delta_um) / self.sheet_ohm, RPPD_GRID_UM)
        if l_um < self.minimum_length_um:
            raise ValueError(f"{self.name} of {ohm} ohm at w {w_um} um would be {l_um} um long, below the minimum")
        return {"w_um": w_um, "l_um": l_um, "ohm": round(self.resistance(w_um, l_um), self.digits)}


RPPD = Film("rppd", RPPD_SHEET_OHM, RPPD_WIDTH_DELTA_UM, RPPD_HEAD_OHM_UM, RPPD_MINIMUM_WIDTH_UM,
            RPPD_MINIMUM_LENGTH_UM, 2)
RSIL = Film("rsil", RSIL_SHEET_OHM, RSIL_WIDTH_DELTA_UM, RSIL_HEAD_OHM_UM, RSIL_MINIMUM_WIDTH_UM,
            RSIL_MINIMUM_LENGTH_UM, 3)


def rppd_resistance(w_um, l_um, sheet_ohm=RPPD_SHEET_OHM):
    return RPPD.resistance(w_um, l_um, sheet_ohm)


def rppd(ohm, w_um=RPPD_MINIMUM_WIDTH_UM):
    return RPPD.drawn(ohm, w_um)


def rsil_resistance(w_um, l_um):
    return RSIL.resistance(w_um, l_um)


def rsil(ohm, w_um):
    return RSIL.drawn(ohm, w_um)


def reactance_ohm(c_pf, frequency_hz):
    return 1 / (2 * math.pi * frequency_hz * c_pf * 1e-12)

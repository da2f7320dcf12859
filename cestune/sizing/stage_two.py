"""Sizing of stage two: the degenerated Q3 and Q4 cascode, its matched base feed and its own cascode divider.

Q4 cannot share the stage-one divider node b2. At slow_cold that divider leaves Q1 with 0.43 V, and the
emitter resistor of Q3 would take its drop from the same margin, so stage two has its own divider set closer
to vcc. The port of the subcircuit that carries the cascode base keeps the name b2.
"""

from dataclasses import dataclass

from scipy.optimize import brentq

from cestune import corners
from cestune.sizing import hbt, passives
from cestune.sizing.input_stage import (DIVIDER_CURRENT_MA, RB_OHM, RPPD_DIVIDER_WIDTH_UM,
                                        RPPD_FEED_WIDTH_UM, SizingError, VCE_MARGIN_V, VCE_MIN_V, bypass_pf,
                                        check_vce)

Q3 = hbt.Device(instances=4, nx=4)
Q4 = hbt.Device(instances=3, nx=10)
QREF2 = hbt.Device(instances=1, nx=1)

# base feed of Q3; the partner of Qref2 is N2 times this
FEED_OHM = RB_OHM
# Cc of a divider with a shunt cap_cmim at the base of Q3; its reactance keeps the feed's noise small
DIVIDER_CC_PF = 0.5

SMALLEST_MA = 1.5
LARGEST_MA = 3.0

# the emitter resistor of Q3 is drawn 1 um long and as wide as its value needs; Qref2 takes the same
# length at 1/N2 of the width, so that both heads scale with the body
DEGENERATION_LENGTH_UM = 1.0
# gm Re of Q3 at the largest current and 27 C
DEGENERATION_LOOP_GAIN = 1.0


@dataclass(frozen=True)
class Design:
    smallest_ma: float
    largest_ma: float
    degeneration: dict
    degeneration_ref: dict
    rb: dict
    rb_ref: dict
    divider_top: dict
    divider_bottom: dict
    cc: dict
    cdec: dict
    cref: dict
    cb: dict = None

    @property
    def ratio(self):
        return Q3.emitters // QREF2.emitters


def short_width_um(ohm):
    """Width of an rppd of DEGENERATION_LENGTH_UM that gives ohm."""
    sheet = passives.RPPD_SHEET_OHM * DEGENERATION_LENGTH_UM + 2 * passives.RPPD_HEAD_OHM_UM
    return passives.on_grid(sheet / ohm, passives.RPPD_GRID_UM)


def degeneration(ohm, ratio):
    """Emitter rppd of Q3 and its matched N2 x R partner for Qref2, both 1 um long."""
    width = short_width_um(ohm)
    width_ref = passives.on_grid(width / ratio, passives.RPPD_GRID_UM)
    if width_ref < passives.RPPD_MINIMUM_WIDTH_UM:
        raise SizingError(f"an emitter resistor of {ohm:.1f} ohm leaves Qref2's partner below the rppd width")
    main = passives.rppd(ohm, width)
    partner = passives.rppd(main["ohm"] * ratio, width_ref)
    return main, partner


def divider_voltage(top_ohm, bottom_ohm, vcc_v, base_ua):
    thevenin = top_ohm * bottom_ohm / (top_ohm + bottom_ohm)
    return vcc_v * bottom_ohm / (top_ohm + bottom_ohm) - base_ua * 1e-6 * thevenin


def supplies(request):
    return {corner: corners.by_supply_step(corner, request.vcc_min_v, request.vcc_v, request.vcc_max_v)
            for corner in corners.names()}


def divider(request, degeneration_ohm, largest_ma, table):
    """Divider that holds VCE of Q3 at the floor plus the margin at the largest current and the low supply."""
    total = request.vcc_v / (DIVIDER_CURRENT_MA * 1e-3)
    worst = None
    for corner in corners.names():
        if corners.supply_step(corner) >= 0:
            continue
        q4 = hbt.operating(Q4, largest_ma, corner, table)
        needed = VCE_MIN_V + VCE_MARGIN_V + q4.vbe_v + largest_ma * 1e-3 * degeneration_ohm
        candidate = (needed, q4.ib_ua)
        worst = candidate if worst is None or candidate > worst else worst
    needed, base_ua = worst

    def error(top):
        return divider_voltage(top, total - top, request.vcc_min_v, base_ua) - needed

    if error(1.0) < 0:
        raise SizingError(f"stage two cannot keep VCE of Q3 at {VCE_MIN_V} V at vcc {request.vcc_min_v:.3f} V "
                          f"with {largest_ma} mA and {degeneration_ohm:.1f} ohm")
    top = brentq(error, 1.0, total)
    return top, total - top


def cascode_vce(request, design, current_ma, table):
    """VCE of Q3 and Q4 at the four corners, with the collector of Q4 at vcc through tank two."""
    result = {}
    for corner, vcc in supplies(request).items():
        q3 = hbt.operating(Q3, current_ma, corner, table)
        q4 = hbt.operating(Q4, current_ma, corner, table)
        base = divider_voltage(design.divider_top["ohm"], design.divider_bottom["ohm"], vcc, q4.ib_ua)
        emitter = current_ma * (1 + 1 / q3.beta) * 1e-3 * design.degeneration["ohm"]
        collector = base - q4.vbe_v
        result[corner] = {"vcc_v": round(vcc, 4), "vce_q3_v": round(collector - emitter, 4),
                          "vce_q4_v": round(vcc - collector, 4)}
    return result


def reference_current(current_ma, table, corner="tt"):
    """Current into ibias2 for a stage-two current: the collector of Qref2 and the base currents of both.

    The emitter and base resistors are matched at N2, so Qref2 runs at the current density of Q3.
    """
    collector = current_ma / (Q3.emitters / QREF2.emitters)
    reference = hbt.operating(QREF2, collector, corner, table)
    q3 = hbt.operating(Q3, current_ma, corner, table)
    return collector + (reference.ib_ua + q3.ib_ua) * 1e-3


def design(request, smallest_ma=SMALLEST_MA, largest_ma=LARGEST_MA, table=None, attenuator=None):
    """Stage two for currents from smallest_ma to largest_ma.

    attenuator (cc_pf, cb_pf) sets Cc and the shunt cap at the base of Q3 (cb_pf None for none); without it, Cc
    is a DC block.
    """
    table = hbt.read_table() if table is None else table
    if not 0 < smallest_ma <= largest_ma:
        raise SizingError(f"stage-two currents {smallest_ma} to {largest_ma} mA are not a range")
    if smallest_ma < SMALLEST_MA:
        raise SizingError(f"stage two needs {SMALLEST_MA} mA or more for its IIP3, not {smallest_ma} mA")
    ratio = Q3.emitters // QREF2.emitters

    gm = hbt.operating(Q3, largest_ma, "tt", table).gm_s
    main, partner = degeneration(DEGENERATION_LOOP_GAIN / gm, ratio)
    top_ohm, bottom_ohm = divider(request, main["ohm"], largest_ma, table)
    result = Design(
        smallest_ma=smallest_ma,
        largest_ma=largest_ma,
        degeneration=main,
        degeneration_ref=partner,
        rb=passives.rppd(FEED_OHM, RPPD_FEED_WIDTH_UM),
        rb_ref=passives.rppd(FEED_OHM * ratio, RPPD_FEED_WIDTH_UM),
        divider_top=passives.rppd(top_ohm, max(RPPD_DIVIDER_WIDTH_UM, short_width_um(top_ohm))),
        divider_bottom=passives.rppd(bottom_ohm, RPPD_DIVIDER_WIDTH_UM),
        cc=passives.cmim_repeated(bypass_pf(request)) if attenuator is None else passives.cmim(attenuator[0]),
        cdec=passives.cmim_repeated(bypass_pf(request)),
        cref=passives.cmim_repeated(bypass_pf(request)),
        cb=None if attenuator is None or attenuator[1] is None else passives.cmim(attenuator[1]),
    )
    for current in (smallest_ma, largest_ma):
        check_vce(cascode_vce(request, result, current, table))
    return result


def divider_ma(request, result):
    return request.vcc_v / (result.divider_top["ohm"] + result.divider_bottom["ohm"]) * 1e3


def summary(request, result, table=None):
    """The "stage_two" key of sizing.json."""
    table = hbt.read_table() if table is None else table
    devices = {name: {"instances": device.instances, "nx": device.nx}
               for name, device in (("q3", Q3), ("q4", Q4), ("qref2", QREF2))}
    return {
        **devices,
        "mirror_ratio": result.ratio,
        "current_range_ma": [result.smallest_ma, result.largest_ma],
        "degeneration": result.degeneration,
        "degeneration_ref": result.degeneration_ref,
        "rb": result.rb,
        "rb_ref": result.rb_ref,
        "divider_top": result.divider_top,
        "divider_bottom": result.divider_bottom,
        "divider_ma": round(divider_ma(request, result), 4),
        "cc": result.cc,
        "cb": result.cb,
        "cdec": result.cdec,
        "cref": result.cref,
        "cascode_base": "own divider on the b2 port of stage_two, a net apart from stage one's b2",
        "vce": {f"{current:g}_ma": cascode_vce(request, result, current, table)
                for current in (result.smallest_ma, result.largest_ma)},
        "ibias2_ua": {f"{current:g}_ma": round(reference_current(current, table) * 1e3, 3)
                      for current in (result.smallest_ma, result.largest_ma)},
    }


def input_capacitance_pf(result, current_ma, table=None):
    """Capacitance into the base of Q3 at tt: Cpi over the loop gain of the degeneration, and Cmu."""
    device = hbt.operating(Q3, current_ma, "tt", table)
    loop = device.gm_s * result.degeneration["ohm"]
    return (device.cpi_f / (1 + loop) + device.cmu_f) * 1e12


def coupling_for(result, current_ma, attenuation, table=None):
    """Cc and the shunt cap at the base of Q3 (pF) that divide the signal of tank one by attenuation (below 1).

    Cc is DIVIDER_CC_PF and the shunt cap takes the rest; where the input of Q3 alone is enough, the shunt
    cap is None and Cc is smaller.
    """
    if not 0 < attenuation < 1:
        raise SizingError(f"a Cc divider cannot give the ratio {attenuation!r}")
    device = input_capacitance_pf(result, current_ma, table)
    shunt = DIVIDER_CC_PF * (1 - attenuation) / attenuation - device
    smallest = passives.cmim_capacitance(passives.CMIM_MINIMUM_UM, passives.CMIM_MINIMUM_UM) * 1e12
    if shunt < smallest:
        return attenuation * device / (1 - attenuation), None
    return DIVIDER_CC_PF, shunt


def loop_gain(result, current_ma, corner="tt", table=None):
    device = hbt.operating(Q3, current_ma, corner, table)
    return device.gm_s * result.degeneration["ohm"]

"""RF-rail current of a profile at a corner: stages, references, bias chain, dividers and tank bias."""

from cestune import corners
from cestune.sizing import bias as bias_design
from cestune.sizing import hbt, passives

# rppd body coefficients of the kit's resistor model (tnom 27 C)
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
BETA_PASSES = 3
# the hottest corner at the highest supply, where the budget is judged
BUDGET_CORNER = "fast_hot"

REFERENCE = hbt.Device(instances=1, nx=1)


def __getattr__(name):
    # CORNERS is looked up when it is used, so that importing the sizing (as the netlist step does) never reads
    # the limits
    if name == "CORNERS":
        return corners.names()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def resistance_scale(corner):
    """rppd at the corner over its typical value at 27 C."""
    rise = corners.get(corner).temp - 27.0
    sheet = passives.rppd_sheet_ohm(corner) / passives.rppd_sheet_ohm(corners.TYPICAL)
    return sheet * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)


def divider_ma(vcc_v, top_ohm, bottom_ohm, corner):
    return vcc_v / ((top_ohm + bottom_ohm) * resistance_scale(corner)) * 1e3


def stage_ma(bias, stage, code, corner, table):
    """Collector current of a stage's RF device at the code, with beta taken at its own operating point."""
    if not code:
        return 0.0
    entry = bias[f"stage_{stage}"]
    current = entry["law"]["stage_ma"][code]
    ratio = entry["mirror"]["ratio"]
    for _ in range(BETA_PASSES):
        beta = hbt.operating(REFERENCE, current / ratio, corner, table).beta
        current = bias_design.stage_current(bias, code, beta, stage, corner)
    return current


def rail_ma(demand, first, stage, bias, design, nf_code, gain_code, table, corner="tt"):
    """The parts of the RF-rail current of one profile at the corner, in mA, and their total.

    The stage currents come from the DAC codes through the PMOS turn-around and the npn13G2 mirror at the
    corner's supply, sheet resistance, temperature and beta, and the references are the turn-around outputs
    that feed them, base currents included.
    """
    vcc = bias_design.corner_supply(demand, corner)
    stages = {"one": nf_code, "two": gain_code}
    currents = {name: stage_ma(bias, name, code, corner, table) for name, code in stages.items()}
    references = sum(bias_design.reference_ma(bias, code, name, corner, vcc) for name, code in stages.items())
    dividers = divider_ma(vcc, first["divider_top"]["ohm"], first["divider_bottom"]["ohm"], corner)
    dividers += divider_ma(vcc, stage.divider_top["ohm"], stage.divider_bottom["ohm"], corner)
    tank_bias = 0.0
    for tank in (design.tank_one, design.tank_two):
        divider = tank.get("divider")
        if divider:
            tank_bias += divider_ma(vcc, divider["top"]["ohm"], divider["bottom"]["ohm"], corner)
    chain = bias_design.rail_ma(bias, nf_code, gain_code, corner, vcc)
    parts = {"stage_one_ma": currents["one"], "stage_two_ma": currents["two"], "references_ma": references,
             "dividers_ma": dividers, "bias_chain_ma": chain, "tank_bias_ma": tank_bias}
    parts = {key: round(value, 4) for key, value in parts.items()}
    parts["total_ma"] = round(sum(parts.values()), 4)
    return parts

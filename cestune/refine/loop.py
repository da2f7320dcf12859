"""The refine loop: Lg, the Cex codes and the tank codes corrected from simulated results, a fixed number of times."""

import copy
import math
from dataclasses import dataclass, field

S11_MAX_DB = -8.0
CEX_CODES = range(0, 4)
TANK_CODES = range(0, 32)

# tuning step of a five-bit tank at the band, used until two runs of a profile give the slope
TANK_STEP_HZ = -22e6
# a Cex step is taken only where one band edge reflects this much more than the other
EDGE_BALANCE_DB = 0.5
# Lg moves by this fraction where no input resonance was measured
LG_STEP = 0.05
LG_RANGE_NH = (0.5, 30.0)


class RefineError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    """What every profile must meet. The loop reads it and never changes it."""

    s11_max_db: float = S11_MAX_DB
    peak_in_band: bool = True


@dataclass
class Profile:
    name: str
    low_hz: float
    high_hz: float
    codes: dict

    @property
    def centre_hz(self):
        return (self.low_hz + self.high_hz) / 2


@dataclass
class State:
    lg_nh: float
    codes: list
    # the series inductance beside Lg that the input resonance sees (Ls)
    ls_nh: float = 0.0

    def copy(self):
        return State(self.lg_nh, copy.deepcopy(self.codes), self.ls_nh)


@dataclass
class Outcome:
    state: State
    results: list
    iterations: int
    unmet: list
    history: list = field(default_factory=list)


def number(results, name):
    value = results.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return None
    return float(value)


def misses(profile, results, targets):
    """Plain sentences for every target that the profile's results do not meet, counting a missing figure."""
    found = []
    for edge, frequency in (("s11_low_db", profile.low_hz), ("s11_high_db", profile.high_hz)):
        value = number(results, edge)
        if value is None:
            found.append(f"{profile.name}: no S11 at {frequency / 1e9:.4g} GHz")
        elif value > targets.s11_max_db:
            found.append(f"{profile.name}: S11 at {frequency / 1e9:.4g} GHz is {value:.2f} dB, "
                         f"above {targets.s11_max_db:g} dB")
    if targets.peak_in_band:
        peak = number(results, "f0_hz")
        if peak is None:
            found.append(f"{profile.name}: no S21 peak")
        elif not profile.low_hz <= peak <= profile.high_hz:
            found.append(f"{profile.name}: the S21 peak at {peak / 1e9:.4g} GHz lies outside "
                         f"{profile.low_hz / 1e9:.4g} to {profile.high_hz / 1e9:.4g} GHz")
    return found


def clamp(value, codes):
    return max(codes.start, min(codes.stop - 1, value))


def tank_slope(history, index, tank):
    """Hz per code of one tank in one profile from its last two runs at different codes, else the default."""
    points = []
    for record in history:
        code = record["state"].codes[index][f"{tank}_code"]
        peak = number(record["results"][index], f"{tank}_peak_hz")
        if peak is not None and all(code != other for other, _ in points):
            points.append((code, peak))
    if len(points) >= 2:
        (first_code, first_peak), (last_code, last_peak) = points[-2], points[-1]
        slope = (last_peak - first_peak) / (last_code - first_code)
        if slope < 0:
            return slope
    return TANK_STEP_HZ


def correct_tank(state, history, index, profile, results, tank, table=None):
    """Move the tank's code so that its peak lands on the centre.

    With the sizing's resonance per code, the table is scaled by the measured peak over the predicted one and the
    nearest code is taken; without it, the code steps by the slope of the runs so far.
    """
    peak = number(results, f"{tank}_peak_hz")
    if peak is None:
        return
    code = state.codes[index][f"{tank}_code"]
    if table and len(table) == len(TANK_CODES) and table[code] > 0:
        ratio = peak / table[code]
        chosen = min(TANK_CODES, key=lambda k: (abs(table[k] * ratio - profile.centre_hz), k))
    else:
        chosen = code + round((profile.centre_hz - peak) / tank_slope(history, index, tank))
    state.codes[index][f"{tank}_code"] = clamp(chosen, TANK_CODES)


def worst_edge(results):
    values = [number(results, name) for name in ("s11_low_db", "s11_high_db")]
    return None if None in values else max(values)


def cex_wish(results, targets):
    """+1 where the low edge fails and reflects more (the resonance lies high), -1 for the high edge, else 0."""
    low, high = number(results, "s11_low_db"), number(results, "s11_high_db")
    if low is None or high is None or max(low, high) <= targets.s11_max_db:
        return 0
    if low > high + EDGE_BALANCE_DB:
        return 1
    if high > low + EDGE_BALANCE_DB:
        return -1
    return 0


def tried_worse(history, index, code, now):
    """True if an earlier run of the profile at this Cex code had a worse edge than now."""
    for record in history:
        if record["state"].codes[index]["cex_code"] == code:
            before = worst_edge(record["results"][index])
            if before is not None and now is not None and before >= now:
                return True
    return False


def correct(state, results, profiles, targets, history, tables=None):
    """The next state: each profile's tanks on its centre, its Cex towards the better edge, one Lg for all.

    tables may give each tank's predicted resonance in Hz for every code (keys tank1 and tank2).
    """
    tables = tables or {}
    following = state.copy()
    blocked = []
    for index, (profile, result) in enumerate(zip(profiles, results)):
        for tank in ("tank1", "tank2"):
            correct_tank(following, history, index, profile, result, tank, tables.get(tank))
        wish = cex_wish(result, targets)
        if wish == 0:
            continue
        code = state.codes[index]["cex_code"]
        proposed = code + wish
        if proposed not in CEX_CODES:
            blocked.append((index, wish))
        elif not tried_worse(history, index, proposed, worst_edge(result)):
            following.codes[index]["cex_code"] = proposed

    # Lg is shared, so it moves only where a profile's Cex is at the end of its range and no profile pulls back
    directions = {wish for _, wish in blocked}
    if len(directions) == 1:
        wish = directions.pop()
        factors = []
        for index, _ in blocked:
            resonance = number(results[index], "input_resonance_hz")
            if resonance is not None:
                factors.append((resonance / profiles[index].centre_hz) ** 2)
        total = state.lg_nh + state.ls_nh
        if factors:
            change = total * (max(factors) - 1) if wish > 0 else total * (min(factors) - 1)
        else:
            change = wish * LG_STEP * state.lg_nh
        if change * wish > 0:
            following.lg_nh = round(min(max(state.lg_nh + change, LG_RANGE_NH[0]), LG_RANGE_NH[1]), 4)
    return following


def refine(state, profiles, simulate, targets=Targets(), iterations=3, tables=None):
    """Simulate and correct at most iterations times, where simulate(state) returns one dict of results a profile.

    The outcome holds the last simulated state and its results, so that what it reports was run.
    """
    if not isinstance(iterations, int) or iterations < 1:
        raise RefineError(f"the loop needs a whole number of iterations, not {iterations!r}")
    if not profiles:
        raise RefineError("no profiles to refine")
    history = []
    current = state.copy()
    for count in range(1, iterations + 1):
        results = simulate(current.copy())
        if not isinstance(results, list) or len(results) != len(profiles):
            raise RefineError(f"the simulator gave {results!r} for {len(profiles)} profiles")
        history.append({"state": current.copy(), "results": results})
        unmet = [miss for profile, result in zip(profiles, results) for miss in misses(profile, result, targets)]
        if not unmet or count == iterations:
            break
        current = correct(current, results, profiles, targets, history, tables)
    return Outcome(current, results, count, unmet, history)

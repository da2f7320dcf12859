import dataclasses
import math

import pytest

from cestune import refine
from cestune.refine import loop

PROFILES = [loop.Profile("pcs1900", 1.85e9, 1.99e9, {}), loop.Profile("bluetooth", 2.4e9, 2.4835e9, {})]


def codes(cex, tank1, tank2):
    return {"nf_code": 7, "gain_code": 9, "tank1_code": tank1, "tank2_code": tank2, "cex_code": cex}


class Stub:
    """Stands in for ngspice: tanks fall 20 MHz a code, Cex lowers the input resonance, Lg as a series LC."""

    def __init__(self, floor_db=-25.0, tank_top_hz=2.5e9, profiles=PROFILES):
        self.calls = []
        self.profiles = profiles
        self.floor_db = floor_db
        self.tank_top_hz = tank_top_hz

    def __call__(self, state):
        self.calls.append(state)
        results = []
        for index, profile in enumerate(self.profiles):
            setting = state.codes[index]
            resonance = profile.centre_hz * 1.06 * (1 - 0.025 * setting["cex_code"]) * math.sqrt(
                (6.0 + state.ls_nh) / (state.lg_nh + state.ls_nh))
            edges = [self.floor_db + 300 * abs(edge - resonance) / resonance for edge in (profile.low_hz,
                                                                                     profile.high_hz)]
            tanks = [self.tank_top_hz - 20e6 * setting[f"{tank}_code"] for tank in ("tank1", "tank2")]
            results.append({"rezin_ohm": 50.0, "s11_low_db": edges[0], "s11_high_db": edges[1],
                            "s21_peak_db": 20.0, "f0_hz": sum(tanks) / 2, "tank1_peak_hz": tanks[0],
                            "tank2_peak_hz": tanks[1], "input_resonance_hz": resonance})
        return results


def start(lg_nh=6.0):
    return loop.State(lg_nh, [codes(1, 10, 10), codes(1, 10, 10)], 0.8)


def test_the_loop_meets_the_targets_of_a_reachable_stub():
    stub = Stub()
    outcome = loop.refine(start(), PROFILES, stub, iterations=3)
    assert outcome.unmet == []
    for profile, results in zip(PROFILES, outcome.results):
        assert profile.low_hz <= results["f0_hz"] <= profile.high_hz
        assert max(results["s11_low_db"], results["s11_high_db"]) <= -8
    assert outcome.iterations == len(stub.calls) <= 3


def test_the_loop_stops_after_the_fixed_count_when_unmet():
    stub = Stub(floor_db=-5.0)
    outcome = loop.refine(start(), PROFILES, stub, iterations=3)
    assert len(stub.calls) == 3
    assert outcome.iterations == 3
    assert outcome.unmet
    assert all("above -8 dB" in miss for miss in outcome.unmet)


def test_a_single_profile_is_refined_alone():
    stub = Stub(profiles=PROFILES[:1])
    first = loop.State(6.0, [codes(1, 10, 10)], 0.8)
    outcome = loop.refine(first, PROFILES[:1], stub, iterations=3)
    assert outcome.unmet == []
    assert len(outcome.results) == 1 and all(len(state.codes) == 1 for state in stub.calls)


@pytest.mark.parametrize("iterations", [1, 2, 5])
def test_the_count_is_the_one_asked(iterations):
    stub = Stub(floor_db=-5.0)
    loop.refine(start(), PROFILES, stub, iterations=iterations)
    assert len(stub.calls) == iterations


def test_a_met_state_is_not_simulated_again():
    stub = Stub()
    first = loop.refine(start(), PROFILES, stub, iterations=3)
    again = Stub()
    loop.refine(first.state, PROFILES, again, iterations=3)
    assert len(again.calls) == 1


def test_the_reported_state_is_the_last_one_simulated():
    stub = Stub(floor_db=-5.0)
    outcome = loop.refine(start(), PROFILES, stub, iterations=3)
    assert outcome.state.codes == stub.calls[-1].codes
    assert outcome.state.lg_nh == stub.calls[-1].lg_nh


def fixed(values, count=1):
    def simulate(state):
        return [dict(values) for _ in range(count)]
    return simulate


GOOD = {"rezin_ohm": 50.0, "s11_low_db": -8.0, "s11_high_db": -12.0, "s21_peak_db": 20.0, "f0_hz": 1.92e9,
        "tank1_peak_hz": 1.92e9, "tank2_peak_hz": 1.92e9, "input_resonance_hz": 1.92e9}


def test_a_target_met_exactly_is_met():
    outcome = loop.refine(start(), PROFILES[:1], fixed(GOOD), iterations=3)
    assert outcome.unmet == []


@pytest.mark.parametrize("name, value, says", [
    ("s11_low_db", -7.99, "S11 at 1.85 GHz is -7.99 dB, above -8 dB"),
    ("s11_high_db", -7.99, "S11 at 1.99 GHz is -7.99 dB, above -8 dB"),
    ("f0_hz", 1.99001e9, "S21 peak at 1.99 GHz lies outside"),
    ("f0_hz", 1.84999e9, "S21 peak at 1.85 GHz lies outside"),
    ("f0_hz", None, "no S21 peak"),
    ("s11_low_db", float("nan"), "no S11 at 1.85 GHz"),
    ("s11_high_db", "garbled", "no S11 at 1.99 GHz"),
])
def test_a_result_just_past_a_target_is_reported(name, value, says):
    outcome = loop.refine(start(), PROFILES[:1], fixed(dict(GOOD, **{name: value})), iterations=2)
    assert outcome.iterations == 2
    assert len(outcome.unmet) == 1
    assert says in outcome.unmet[0]
    assert outcome.unmet[0].startswith("pcs1900: ")


def test_the_targets_are_never_loosened():
    targets = loop.Targets()
    with pytest.raises(dataclasses.FrozenInstanceError):
        targets.s11_max_db = -6.0
    stub = Stub(floor_db=-5.0)
    outcome = loop.refine(start(), PROFILES, stub, targets, iterations=3)
    assert targets == loop.Targets(s11_max_db=-8.0, peak_in_band=True)
    assert len(outcome.unmet) == sum(len(loop.misses(profile, results, targets))
                                     for profile, results in zip(PROFILES, outcome.results))


def test_a_tighter_target_is_kept_tighter():
    outcome = loop.refine(start(), PROFILES[:1], fixed(GOOD), loop.Targets(s11_max_db=-10.0), iterations=2)
    assert outcome.unmet == ["pcs1900: S11 at 1.85 GHz is -8.00 dB, above -10 dB"]


@pytest.mark.parametrize("peak, direction", [(2.0e9, 1), (1.84e9, -1)])
def test_a_tank_moves_towards_the_centre_in_both_orders(peak, direction):
    state = start()
    results = [dict(GOOD, tank1_peak_hz=peak, tank2_peak_hz=1.92e9), dict(GOOD)]
    following = loop.correct(state, results, PROFILES, loop.Targets(), [])
    assert (following.codes[0]["tank1_code"] - 10) * direction > 0
    assert following.codes[0]["tank2_code"] == 10


def test_a_tank_code_stays_inside_its_range():
    state = start()
    results = [dict(GOOD, tank1_peak_hz=4e9, tank2_peak_hz=1e9), dict(GOOD)]
    following = loop.correct(state, results, PROFILES, loop.Targets(), [])
    assert following.codes[0]["tank1_code"] == 31
    assert following.codes[0]["tank2_code"] == 0


@pytest.mark.parametrize("low, high, wish", [
    (-7.0, -7.6, 1), (-7.6, -7.0, -1), (-7.0, -7.4, 0), (-9.0, -12.0, 0), (-12.0, -9.0, 0),
])
def test_cex_moves_towards_the_worse_failing_edge(low, high, wish):
    assert loop.cex_wish({"s11_low_db": low, "s11_high_db": high}, loop.Targets()) == wish


def test_lg_grows_only_when_cex_is_at_the_end_of_its_range():
    state = loop.State(6.0, [codes(3, 10, 10), codes(1, 10, 10)], 0.8)
    failing = dict(GOOD, s11_low_db=-6.0, s11_high_db=-10.0, input_resonance_hz=2.0e9)
    following = loop.correct(state, [failing, dict(GOOD)], PROFILES, loop.Targets(), [])
    assert following.lg_nh > 6.0
    assert following.codes[0]["cex_code"] == 3

    state = loop.State(6.0, [codes(2, 10, 10), codes(1, 10, 10)], 0.8)
    following = loop.correct(state, [failing, dict(GOOD)], PROFILES, loop.Targets(), [])
    assert following.lg_nh == 6.0
    assert following.codes[0]["cex_code"] == 3


def test_lg_holds_when_two_profiles_pull_apart():
    state = loop.State(6.0, [codes(3, 10, 10), codes(0, 10, 10)], 0.8)
    low = dict(GOOD, s11_low_db=-6.0, s11_high_db=-10.0, input_resonance_hz=2.0e9)
    high = dict(GOOD, s11_low_db=-10.0, s11_high_db=-6.0, input_resonance_hz=2.3e9)
    following = loop.correct(state, [low, high], PROFILES, loop.Targets(), [])
    assert following.lg_nh == 6.0


@pytest.mark.parametrize("iterations", [0, -1, 2.5, None])
def test_a_bad_count_raises(iterations):
    with pytest.raises(loop.RefineError):
        loop.refine(start(), PROFILES, Stub(), iterations=iterations)


@pytest.mark.parametrize("answer", [None, [], [dict(GOOD)], "results"])
def test_a_simulator_with_the_wrong_answer_raises(answer):
    with pytest.raises(loop.RefineError):
        loop.refine(start(), PROFILES, lambda state: answer, iterations=2)


def test_no_profiles_raises():
    with pytest.raises(loop.RefineError):
        loop.refine(start(), [], Stub(), iterations=2)


def document():
    return {
        "input": {"lg_nh": 6.0, "ls": {"l_nh": 0.8}},
        "profiles": [{"name": profile.name, "band_ghz": [profile.low_hz / 1e9, profile.high_hz / 1e9],
                      **codes(1, 10, 10)} for profile in PROFILES],
    }


def test_the_summary_reports_what_was_not_met():
    def simulate(state):
        return Stub(floor_db=-5.0)(state)

    result = refine.refine(document(), simulate, iterations=3)
    assert result["iterations_run"] == 3
    assert result["targets"] == {"s11_max_db": -8.0, "s21_peak_in_band": True}
    assert result["unmet"] and all(entry["unmet"] for entry in result["profiles"])
    assert len(result["history"]) == 3
    report = refine.report(result)
    assert "not met" in report and "pcs1900: S11 at" in report


def test_the_summary_of_a_met_run():
    result = refine.refine(document(), Stub(), iterations=3)
    assert result["unmet"] == []
    assert "every profile meets" in refine.report(result)


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("profiles"),
    lambda d: d.update(profiles=[]),
    lambda d: d["profiles"][0].pop("cex_code"),
    lambda d: d["profiles"][1].update(band_ghz=[2.5, 2.4]),
    lambda d: d["profiles"][1].update(band_ghz="2.4"),
    lambda d: d["input"].pop("lg_nh"),
    lambda d: d["profiles"][0].update(tank1_code=3.5),
    lambda d: d["profiles"][0].update(tank2_code="3"),
    lambda d: d["profiles"][1].update(cex_code=-1),
    lambda d: d["profiles"][1].update(cex_code=4),
    lambda d: d["profiles"][0].update(tank2_code=32),
    lambda d: d["profiles"][0].update(nf_code=16),
])
def test_a_garbled_sizing_raises(edit):
    sizing = document()
    edit(sizing)
    with pytest.raises(refine.SizingError):
        refine.refine(sizing, Stub(), iterations=1)


def test_run_without_a_sizing_raises(tmp_path):
    with pytest.raises(refine.SizingError):
        refine.run(tmp_path)


def test_run_with_a_garbled_sizing_raises(tmp_path):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "sizing" / "sizing.json").write_text("{\"input\": ")
    with pytest.raises(refine.SizingError):
        refine.run(tmp_path)


def test_a_tank_table_scaled_by_the_measured_peak_picks_the_code():
    table = [2.6e9 - 20e6 * code for code in range(32)]
    state = start()
    # code 10 is predicted at 2.4 GHz and measured 4 percent lower, so 1.92 GHz needs 2.0 GHz predicted
    results = [dict(GOOD, tank1_peak_hz=2.4e9 * 0.96, tank2_peak_hz=2.4e9 * 1.04), dict(GOOD)]
    following = loop.correct(state, results, PROFILES, loop.Targets(), [], {"tank1": table, "tank2": table})
    assert following.codes[0]["tank1_code"] == 30
    assert following.codes[0]["tank2_code"] == 31


def test_the_sizing_tank_tables_are_read():
    sizing = document()
    sizing["tank_one"] = {"f0_ghz_per_code": [2.6 - 0.02 * code for code in range(32)]}
    tables = refine.tank_tables(sizing)
    assert list(tables) == ["tank1"] and tables["tank1"][1] == pytest.approx(2.58e9)
    sizing["tank_one"]["f0_ghz_per_code"][3] = "x"
    with pytest.raises(refine.SizingError):
        refine.tank_tables(sizing)

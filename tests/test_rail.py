import dataclasses
import pathlib

import pytest

from cestune import corners, netlist, sizing
from cestune.sizing import characterise, rail, request

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_the_rppd_scale_at_fast_hot_by_hand():
    assert rail.resistance_scale("tt") == pytest.approx(1.0)
    assert rail.resistance_scale("fast_hot") == pytest.approx(234 / 260 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2))


def test_a_divider_draws_more_at_fast_hot():
    assert rail.divider_ma(1.65, 5e3, 5e3, "fast_hot") > rail.divider_ma(1.5, 5e3, 5e3, "tt") == pytest.approx(0.15)


# the model against kit-model operating points of the whole schematic

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("rail")
    document = sizing.run(build, None)
    netlist.run(build)
    return build, document


def operating_rail_ma(build, corner_name, profile, folder):
    """RF-rail current of lna in one profile from an ngspice operating point at the corner."""
    bench = (ROOT / "benches" / "tool.sp").read_text()
    title, body = bench.split("\n", 1)
    body = body.split("\n.control")[0].replace("$ROOT/build/sizing/profiles.inc", str(build / "sizing" / "profiles.inc"))
    corner = corners.read()[corner_name]
    lines = [title, *corner.header(), f".param profile={profile}", f".include {ROOT / 'cestune' / 'spice' / 'inductor2.lib'}",
             f".include {build / 'netlist' / 'lna.spice'}", body, ".control", "op", "let irf_ma = -i(vsupply) * 1e3",
             "print irf_ma", ".endc", ".end", ""]
    characterise.prepare(folder)
    found = characterise.values(characterise.run_deck(folder, "op", "\n".join(lines)))
    return found["irf_ma"]


@pytest.mark.parametrize("corner", ["tt", "fast_hot"])
def test_the_rail_model_against_an_operating_point(built, corner, tmp_path):
    # 6 percent is the guard that the budget keeps for this model; a factor of 2 or a swapped corner fails
    build, document = built
    entry = document["profiles"][1]
    simulated = operating_rail_ma(build, corner, 1, tmp_path)
    assert entry["rf_rail_corners_ma"][corner] == pytest.approx(simulated, rel=sizing.RAIL_GUARD)


def test_fast_hot_draws_more_than_slow_hot(built):
    _, document = built
    for entry in document["profiles"]:
        corners_ma = entry["rf_rail_corners_ma"]
        assert corners_ma["fast_hot"] > corners_ma["slow_hot"]
        assert entry["rf_rail_fast_over_slow_hot"] == pytest.approx(corners_ma["fast_hot"] / corners_ma["slow_hot"],
                                                                    rel=1e-3)


# budget caps

def entry(name, total, stages=(2.0, 2.0), fixed=0.5):
    return {"name": name, "split": {"asked_stage_one_ma": stages[0], "asked_stage_two_ma": stages[1]},
            "rf_rail_budget_corner_ma": {"total_ma": total, "dividers_ma": fixed, "tank_bias_ma": 0.0,
                                         "bias_chain_ma": 0.0}}


BUDGET = dataclasses.replace(request.read(None), rf_rail_budget_ma=8.0)
LIMIT = 8.0 * (1 - sizing.RAIL_GUARD)


@pytest.mark.parametrize("total, capped", [(LIMIT, False), (LIMIT + 0.001, True)])
def test_a_cap_just_past_the_limit(total, capped):
    caps = sizing.budget_caps(BUDGET, {"profiles": [entry("wcdma", total)]}, None)
    assert (caps is not None) == capped
    if capped:
        assert caps["wcdma"] == pytest.approx(4.0 * (LIMIT - 0.5) / (total - 0.5) * sizing.CAP_SHRINK)


@pytest.mark.parametrize("order", [("pcs1900", "wcdma"), ("wcdma", "pcs1900")])
def test_only_the_profile_over_the_limit_is_capped(order):
    totals = {"pcs1900": LIMIT - 1.0, "wcdma": LIMIT + 1.0}
    caps = sizing.budget_caps(BUDGET, {"profiles": [entry(name, totals[name]) for name in order]}, None)
    assert list(caps) == ["wcdma"]


def test_a_cap_never_rises_again():
    caps = sizing.budget_caps(BUDGET, {"profiles": [entry("wcdma", LIMIT + 0.1)]}, {"wcdma": 1.0})
    assert caps["wcdma"] == 1.0


def test_the_refusal_names_the_least_budget_found(monkeypatch):
    draws = iter([9.0, 8.5, 8.7, 8.6])

    def sized(demand, first, table, caps=None):
        return {"profiles": [entry("wcdma", next(draws))], "log": []}

    monkeypatch.setattr(sizing, "size_lna", sized)
    with pytest.raises(sizing.BudgetError) as caught:
        sizing.budgeted(BUDGET, {}, None)
    assert caught.value.least_ma == pytest.approx(8.5 / (1 - sizing.RAIL_GUARD))
    assert f"{8.5 / (1 - sizing.RAIL_GUARD):.2f} mA" in str(caught.value)


# the stage-one current chosen by the budget

def fake_result(least_margins):
    return {"profiles": [{"split": {"margins_db": {"s21_db": value, "nf_db": 1.0, "iip3_dbm": 1.0}}}
                         for value in least_margins], "log": []}


@pytest.mark.parametrize("better", [2.0, 3.0])
def test_the_stage_one_current_with_the_better_margins_is_chosen(monkeypatch, better):
    def size_at(demand, table, whole):
        margins = [0.5, 0.2] if demand.stage_current_ma == better else [0.5, -0.4]
        return sizing.StageOneSizing({"stage_current_ma": demand.stage_current_ma}, fake_result(margins), ["sized"])

    monkeypatch.setattr(sizing, "size_at", size_at)
    monkeypatch.setattr(sizing, "STAGE_ONE_CHOICES_MA", (2.0, 3.0))
    assert sizing.choose_stage_one(BUDGET, None, True).input_stage["stage_current_ma"] == better


def test_equal_margins_take_the_smaller_current(monkeypatch):
    monkeypatch.setattr(sizing, "size_at", lambda demand, table, whole: sizing.StageOneSizing(
        {"stage_current_ma": demand.stage_current_ma}, fake_result([0.3]), ["sized"]))
    monkeypatch.setattr(sizing, "STAGE_ONE_CHOICES_MA", (2.0, 3.0))
    assert sizing.choose_stage_one(BUDGET, None, True).input_stage["stage_current_ma"] == 2.0


def test_no_current_within_the_budget_names_the_least_budget(monkeypatch):
    errors = {2.0: sizing.BudgetError("over", 6.5), 3.0: sizing.BudgetError("over", 7.2)}
    monkeypatch.setattr(sizing, "size_at", lambda demand, table, whole: sizing.StageOneSizing(
        {}, errors[demand.stage_current_ma], ["over"]))
    monkeypatch.setattr(sizing, "STAGE_ONE_CHOICES_MA", (2.0, 3.0))
    with pytest.raises(sizing.BudgetError, match="the least budget found is 6.50 mA"):
        sizing.choose_stage_one(BUDGET, None, True)

import dataclasses
import math
import pathlib
import types

import numpy as np
import pytest

from cestune import cli, corners, sizing
from cestune.sizing import hbt, input_stage, predictions, profiles, rail, request

import test_profiles

CASES = pathlib.Path(__file__).parent / "cases" / "corrections"


@pytest.fixture(scope="module")
def demand():
    return request.read(None)


@pytest.fixture(scope="module")
def sized(demand):
    rest = sizing.size_at(demand, hbt.read_table(), True).rest
    return rest[predictions.BASIS], rest["profiles"]


@pytest.fixture(scope="module")
def forecast(sized):
    basis, entries = sized
    corrections = predictions.read_corrections(CASES / "offsets.toml")
    return predictions.document(basis, entries, corrections, "cestune/request.toml")


def corner_setting(basis, entry, corner):
    design = basis.design
    parts = rail.rail_ma(design.request, design.first, design.stage, basis.bias, design, entry["nf_code"],
                         entry["gain_code"], design.table, corner)
    return profiles.Setting(parts["stage_one_ma"], parts["stage_two_ma"], entry["cex_code"], entry["tank1_code"],
                            entry["tank2_code"])


# corrections

def test_the_corrections_are_read():
    found = predictions.read_corrections(CASES / "offsets.toml")
    assert found == {"source": "signoff run signoff/lna.toml at commit 776b89b", "fit_corner": "tt",
                     "offset_db": {"s21_db": 0.25, "nf_db": -0.125, "iip3_dbm": -2.0}}


@pytest.mark.parametrize("case, complaint", [
    ("missing_nf", "has no offset_db.nf_db"),
    ("text_offset", "offset_db.nf_db is not a number: '0.1'"),
    ("nan_offset", "offset_db.iip3_dbm is not a number: nan"),
    ("true_offset", "offset_db.s21_db is not a number: True"),
    ("unknown_offset", "unknown key offset_db.s22_db"),
    ("unknown_key", "unknown key fit_profile"),
    ("missing_source", "gives no text for source"),
    ("unknown_corner", "fit_corner 'typical' is not one of"),
    ("no_table", "has no [offset_db] table"),
    ("garbled", "is not TOML"),
])
def test_a_garbled_corrections_file_fails(case, complaint):
    with pytest.raises(predictions.CorrectionsError) as caught:
        predictions.read_corrections(CASES / f"{case}.toml")
    assert complaint in str(caught.value)
    assert "\n" not in str(caught.value)


def test_a_missing_corrections_file_fails(tmp_path):
    with pytest.raises(predictions.CorrectionsError, match="is missing"):
        predictions.read_corrections(tmp_path / "corrections.toml")


def test_the_sizing_stops_with_one_line_without_corrections(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(predictions, "CORRECTIONS", tmp_path / "corrections.toml")
    assert cli.main(["--build", str(tmp_path / "build"), "size"]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "corrections.toml is missing" in lines[0]
    assert not (tmp_path / "build" / "sizing").exists()


# calibration search

PEAKS_HZ = [2.6e9 - 27e6 * code for code in range(predictions.CODE_TOP + 1)]


def nearest(peaks, centre):
    return min(range(len(peaks)), key=lambda code: abs(peaks[code] - centre))


@pytest.mark.parametrize("centre", [2.0e9, 2.1135e9, 2.31e9, 2.5e9, 1.8e9])
@pytest.mark.parametrize("start", [0, 13, predictions.CODE_TOP])
def test_the_search_finds_the_nearest_code(centre, start):
    code, probed = predictions.search_code(PEAKS_HZ.__getitem__, start, centre)
    assert code == nearest(PEAKS_HZ, centre)
    assert len(probed) <= 8


@pytest.mark.parametrize("start", [0, predictions.CODE_TOP])
def test_a_centre_beyond_the_range_ends_at_the_nearer_end(start):
    assert predictions.search_code(PEAKS_HZ.__getitem__, start, 3.0e9)[0] == 0
    assert predictions.search_code(PEAKS_HZ.__getitem__, start, 1.0e9)[0] == predictions.CODE_TOP


def test_the_sweep_peak_lies_at_the_vertex_of_a_parabola():
    frequencies = np.linspace(1.6e9, 2.4e9, predictions.CALIBRATION_POINTS)
    response = -((frequencies - 2.0123e9) / 1e8) ** 2
    assert predictions.sweep_peak_hz(response, 1.6e9, 2.4e9) == pytest.approx(2.0123e9, rel=1e-9)


@pytest.mark.parametrize("start", [0, predictions.CODE_TOP])
def test_the_calibration_on_the_model_agrees_with_a_full_scan(sized, start):
    basis, entries = sized
    corner, index = "slow_hot", 1
    profile = basis.design.request.profiles[index]
    model = profiles.Model(basis.design, profile, corner)
    setting = corner_setting(basis, entries[index], corner)
    centre = profile.centre_ghz * 1e9
    codes = range(predictions.CODE_TOP + 1)

    one = [predictions.response_peak_hz(model, dataclasses.replace(setting, tank1_code=code), "t1", centre)
           for code in codes]
    found_one = nearest(one, centre)
    with_one = dataclasses.replace(setting, tank1_code=found_one)
    two = [predictions.response_peak_hz(model, dataclasses.replace(with_one, tank2_code=code), "rfout", centre)
           for code in codes]
    found_two = nearest(two, centre)

    started = dataclasses.replace(setting, tank1_code=start, tank2_code=start)
    calibrated = predictions.calibrate(model, started, centre)
    assert (calibrated.tank1_code, calibrated.tank2_code) == (found_one, found_two)


# two-port and mu

def bare_model(build):
    model = object.__new__(profiles.Model)
    model.design = types.SimpleNamespace(request=types.SimpleNamespace(source_ohm=50.0, load_ohm=50.0))
    model.network = build
    model.prefetch = lambda setting, frequencies: None
    return model


def terminated(*elements):
    """A two-port between package and rfout, terminated in 50 ohm at both ports."""
    def build(setting, frequency_hz):
        network = profiles.Network(frequency_hz, 27.0)
        network.add("package", "gnd", 1 / 50.0)
        network.add("rfout", "gnd", 1 / 50.0)
        for a, b, admittance in elements:
            network.add(a, b, admittance)
        return network
    return build


def abcd_s(a, b, c, d, z0=50.0):
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
                     [2 / denominator, (-a + b / z0 - c * z0 + d) / denominator]])


def hand_mu(s):
    determinant = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    return (1 - abs(s[0, 0]) ** 2) / (abs(s[1, 1] - np.conj(s[0, 0]) * determinant) + abs(s[0, 1] * s[1, 0]))


@pytest.mark.parametrize("loss_db", [1.0, 6.0, 20.0])
def test_a_matched_attenuator_has_mu_of_its_power_loss(loss_db):
    # a 50 ohm pi pad: S11 = S22 = 0, S21 = 1 / K, so mu = K^2
    k = 10 ** (loss_db / 20)
    shunt, through = 50.0 * (k + 1) / (k - 1), 50.0 * (k * k - 1) / (2 * k)
    model = bare_model(terminated(("package", "gnd", 1 / shunt), ("rfout", "gnd", 1 / shunt),
                                  ("package", "rfout", 1 / through)))
    solution = model.solved(None, 2e9)[1]
    ports = ("package", "rfout")
    s = predictions.s_parameters([[solution.z(a, b) for b in ports] for a in ports], (50.0, 50.0))
    assert abs(s[0, 0]) < 1e-12 and s[1, 0] == pytest.approx(1 / k, rel=1e-12)
    assert predictions.two_port_mu(model, None, 2e9) == pytest.approx(k * k, rel=1e-12)


def test_a_series_resistor_matches_its_abcd_parameters():
    model = bare_model(terminated(("package", "rfout", 1 / 30.0)))
    solution = model.solved(None, 2e9)[1]
    ports = ("package", "rfout")
    s = predictions.s_parameters([[solution.z(a, b) for b in ports] for a in ports], (50.0, 50.0))
    assert s == pytest.approx(abcd_s(1, 30.0, 0, 1), abs=1e-12)
    assert predictions.mu(s) == pytest.approx(1.0, abs=1e-12)


def test_a_negative_resistance_puts_mu_below_one():
    # a shunt conductance of -1/200 S at port 1 and 10 ohm in series to port 2
    model = bare_model(terminated(("package", "gnd", -1 / 200.0), ("package", "rfout", 1 / 10.0)))
    expected = hand_mu(abcd_s(1, 10.0, -1 / 200.0, 1 - 10.0 / 200.0))
    found = predictions.two_port_mu(model, None, 2e9)
    assert found == pytest.approx(expected, rel=1e-12)
    assert found < 1


@pytest.mark.parametrize("dip_ghz", [0.5, 19.5])
def test_the_least_mu_of_the_sweep_is_found_at_either_end(monkeypatch, dip_ghz):
    def shaped(model, setting, frequency_hz):
        return 1.2 - 0.3 * math.exp(-((frequency_hz / 1e9 - dip_ghz) / 0.2) ** 2)

    monkeypatch.setattr(predictions, "two_port_mu", shaped)
    value, frequency = predictions.least_mu(bare_model(None), None)
    assert (value, frequency) == (pytest.approx(0.9), pytest.approx(dip_ghz))


def test_the_wideband_lg_has_its_q_at_the_centre_and_a_root_law_loss():
    lg, centre = 7.4e-9, 1.92e9
    loss = 2 * math.pi * centre * lg / 40
    at_centre = predictions.wideband_lg_ohm(lg, 40, centre, centre)
    assert at_centre.real == pytest.approx(loss, rel=0.01)
    assert at_centre.imag == pytest.approx(2 * math.pi * centre * lg, rel=0.001)
    for ratio in (0.03, 0.3, 3.0, 12.0):
        found = predictions.wideband_lg_ohm(lg, 40, centre, ratio * centre).real
        assert found == pytest.approx(loss * math.sqrt(ratio), rel=0.06)


def test_the_wideband_model_changes_only_the_lg():
    values = {"lg": 7.4e-9, "rlg": 2.23}
    omega = 2 * math.pi * 2e9
    plain = object.__new__(profiles.Model)
    assert plain.lg_impedance(values, omega) == 2.23 + 1j * omega * 7.4e-9
    wide = object.__new__(predictions.WidebandModel)
    wide.band = types.SimpleNamespace(centre_ghz=1.92)
    assert wide.lg_impedance(values, omega) == predictions.wideband_lg_ohm(7.4e-9, input_stage.LG_Q, 1.92e9, 2e9)


# intercept beside each tone

@pytest.mark.parametrize("lower, upper", [(-10.0, -12.5), (-12.5, -10.0)])
def test_the_worse_product_is_taken_in_either_order(lower, upper):
    assert predictions.worse_intercept(lower, upper) == -12.5


def capacitor_iip3_dbm(product_hz, q3=1e-13):
    # the node sits at the source voltage A, and the product current w3 (3/4) q3 A^3 flows into 50 ohm
    amplitude_squared = 1 / (2 * math.pi * product_hz * 0.75 * q3 * 50.0)
    return 10 * math.log10(amplitude_squared / (8 * 50.0) / 1e-3)


def test_the_upper_product_of_a_nonlinear_capacitor_by_hand():
    model = bare_model(test_profiles.driven_node)
    bank = [profiles.Varactors("bank", "t", 0.0, 1e-13)]
    low, high = 2e9 - 10e6, 2e9 + 10e6
    lower = model.iip3_dbm(None, 2e9, 20e6, nonlinear=bank)
    upper = model.iip3_dbm(None, 2e9, 20e6, nonlinear=bank, product="upper")
    assert lower == pytest.approx(capacitor_iip3_dbm(2 * low - high), abs=1e-3)
    assert upper == pytest.approx(capacitor_iip3_dbm(2 * high - low), abs=1e-3)
    assert model.iip3_dbm(None, 2e9, 20e6, nonlinear=bank, product="lower") == lower


def test_the_bench_intercept_takes_the_worse_product():
    model = bare_model(test_profiles.driven_node)
    model.nonlinear_devices = lambda setting: [profiles.Varactors("bank", "t", 0.0, 1e-13)]
    spacing = predictions.tone_spacing_hz(2e9)
    found = predictions.bench_iip3_dbm(model, None, 2e9)
    assert found == pytest.approx(capacitor_iip3_dbm(2e9 + 1.5 * spacing), abs=1e-3)


def test_a_junction_in_a_flat_network_gives_equal_products():
    # without reactance in the network, the two products lie at the same level
    vt = profiles.thermal_voltage(27.0)
    junction = profiles.Junction("q", "c", 0.04, 0.04 / (2 * vt), 0.04 / (6 * vt ** 2), 0.0)

    model = bare_model(test_profiles.driven_junction)
    lower = model.iip3_dbm(None, 2e9, 20e6, nonlinear=[junction])
    upper = model.iip3_dbm(None, 2e9, 20e6, nonlinear=[junction], product="upper")
    assert upper == pytest.approx(lower, abs=1e-9)


@pytest.mark.parametrize("centre", [1.92e9, 2.045e9, 2.44175e9, 0.88e9])
def test_the_tones_lie_on_the_bench_grid(centre):
    spacing = predictions.tone_spacing_hz(centre)
    assert 19.5e6 < spacing <= 20e6
    tones = profiles.Model.tone_frequencies(centre, spacing)
    for name in ("low", "high"):
        periods = tones[name] / spacing
        assert periods == pytest.approx(round(periods), abs=1e-6)


# the document

def test_every_corner_and_profile_in_the_table_order(forecast, demand):
    names = [profile.name for profile in demand.profiles]
    assert [(point["corner"], point["profile"], point["name"]) for point in forecast["points"]] == \
        [(corner, index, name) for corner in corners.names() for index, name in enumerate(names)]
    assert list(forecast) == ["generator", "corrections", "points", "current_ratio_fast_over_slow_hot"]


def test_each_point_holds_its_figures(forecast):
    keys = ["corner", "profile", "name", "tank1_code", "tank2_code", "tank1_codes_below", "tank1_codes_above",
            "tank2_codes_below", "tank2_codes_above", "peak_ghz", "s21_db", "nf_db", "iip3_dbm", "model", "s11_db",
            "s11_low_edge_db", "s11_high_edge_db", "rf_current_ma", "vce_v", "vce_min_v", "vce_max_v", "mu_min",
            "mu_min_ghz"]
    for point in forecast["points"]:
        assert list(point) == keys
        for tank in ("tank1", "tank2"):
            assert point[f"{tank}_codes_below"] == point[f"{tank}_code"]
            assert point[f"{tank}_codes_above"] == predictions.CODE_TOP - point[f"{tank}_code"]
        assert list(point["vce_v"]) == ["q1", "q2", "q3", "q4", "qref", "qref2"]
        assert point["vce_min_v"] == min(point["vce_v"].values())
        assert point["vce_max_v"] == max(point["vce_v"].values())
        assert point["s11_db"] >= max(point["s11_low_edge_db"], point["s11_high_edge_db"])
        assert 0.1 <= point["mu_min_ghz"] <= 20


def test_the_corrected_figures_add_the_offsets(forecast):
    offsets = forecast["corrections"]["offset_db"]
    for point in forecast["points"]:
        for key, offset in offsets.items():
            assert point[key] == pytest.approx(point["model"][key] + offset, abs=1e-4)


def test_the_current_ratio_is_fast_hot_over_slow_hot(forecast):
    currents = {(point["corner"], point["name"]): point["rf_current_ma"] for point in forecast["points"]}
    for name, ratio in forecast["current_ratio_fast_over_slow_hot"].items():
        assert ratio == pytest.approx(currents["fast_hot", name] / currents["slow_hot", name], rel=1e-5)


def test_every_float_keeps_six_significant_digits(forecast):
    def floats(value):
        if isinstance(value, float):
            yield value
        elif isinstance(value, dict):
            for item in value.values():
                yield from floats(item)
        elif isinstance(value, list):
            for item in value:
                yield from floats(item)

    for value in floats(forecast):
        assert value == float(f"{value:.6g}")


def test_the_peak_lies_in_every_band(forecast, demand):
    for point in forecast["points"]:
        profile = demand.profiles[point["profile"]]
        assert abs(point["peak_ghz"] - profile.centre_ghz) < 0.5 * (profile.high_ghz - profile.low_ghz)


class SlopedModel:
    """A stand-in model whose S21, NF and input impedance move across the band in one direction."""

    def __init__(self, rising):
        self.rising = rising
        self.design = type("Design", (), {"request": type("Request", (), {"source_ohm": 50.0})()})()

    def share(self, frequency):
        share = (frequency - 1.9e9) / 0.2e9
        return share if self.rising else 1 - share

    def prefetch(self, setting, frequencies):
        pass

    def figures(self, setting, frequency):
        return {"s21_db": 15 + self.share(frequency), "nf_db": 2 + self.share(frequency)}

    def input_impedance(self, setting, frequency):
        return complex(60 + 90 * self.share(frequency), 0)


@pytest.mark.parametrize("rising", [True, False])
def test_the_band_figures_pick_the_worst_edge_in_either_order(rising):
    band = type("Profile", (), {"low_ghz": 1.9, "high_ghz": 2.1})()
    figures = predictions.band_figures(SlopedModel(rising), None, band)
    worst_s11 = 20 * math.log10(100 / 200)
    assert figures["s21_db"] == pytest.approx(15.0)
    assert figures["nf_db"] == pytest.approx(3.0)
    assert figures["s11_db"] == pytest.approx(worst_s11)
    edges = (figures["s11_low_edge_db"], figures["s11_high_edge_db"])
    assert edges[1 if rising else 0] == pytest.approx(worst_s11)

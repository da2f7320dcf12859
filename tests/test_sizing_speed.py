import copy
import dataclasses
import math
import random
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from cestune import corners, sizing
from cestune import spiral as spiral_model
from cestune.sizing import (cex_bank, equations, hbt, input_stage, output_match, passives, profiles, request, stage_two,
                            tank_model, tank_spiral, tanks, varactor)

MATCH = {"c_top_pf": 0.83, "c_bottom_pf": 0.41, "c_series_pf": 3.1, "bleed_ohm": 20000.0, "load_ohm": 50.0}
FREQUENCIES_HZ = (0.9e9, 1.93e9, 2.165e9, 2.4417e9, 4.8e9)
CODES = (0, 5, 17, 31)


@pytest.fixture(scope="module")
def demand():
    return request.read(None)


@pytest.fixture(scope="module")
def table():
    return hbt.read_table()


@pytest.fixture(scope="module")
def tank(demand):
    return tanks.design_tank("tank_one", 0.35, 2000.0, demand)


@pytest.fixture(scope="module")
def subjects(tank, demand):
    shunted = tanks.design_tank("tank_one", 0.35, 2000.0, demand, target_ohm=150.0)
    return {"plain": tank, "shunted": shunted, "matched": dict(tank, output_match=MATCH)}


# the nodal solve at one code and frequency, in Python's complex numbers

def nodal_admittance(tank, demand, code, frequency_hz, corner="tt", with_spiral=True, external=True):
    cap_scale, metal, temperature = passives.at_corner(corner)
    omega = 2 * math.pi * frequency_hz
    curve = tank_model.unit_curve(tank, corner)
    states = [curve.at(vgb) for vgb in tank_model.plateau_vgb(tank, demand, corner)]
    size = 2 + 2 * tank_model.BITS
    bias = size - 1
    matrix = np.zeros((size, size), dtype=complex)

    def connect(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    def mim(entry):
        return entry["count"] / (tank_model.CMIM_SERIES_OHM + 1 / (1j * omega * entry["c_pf"] * 1e-12 * cap_scale))

    for bit, entry in enumerate(tank["bits"]):
        gate, well = 1 + bit, 1 + tank_model.BITS + bit
        connect(0, gate, mim(entry["coupling"]))
        c_ff, quality = states[code >> bit & 1]
        connect(gate, well, entry["devices"] * tank_model.unit_admittance(c_ff, quality, frequency_hz))
        connect(gate, bias, 1 / entry["bias"]["ohm"])
        end = 1j * omega * tank_model.rppd_end_capacitance_f(entry["bias"])
        connect(gate, None, end)
        connect(bias, None, end)
        connect(well, None, mim(entry["decoupling"]))
        connect(well, None, 1 / entry["feed"]["ohm"] + 1j * omega * tank_model.rppd_end_capacitance_f(entry["feed"]))
    top, bottom = tank["divider"]["top"], tank["divider"]["bottom"]
    connect(bias, None, 1 / top["ohm"] + 1 / bottom["ohm"]
            + 1j * omega * (tank_model.rppd_end_capacitance_f(top) + tank_model.rppd_end_capacitance_f(bottom)))
    if with_spiral:
        spiral = tank["spiral"]
        geometry = spiral_model.from_micrometres(spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"])
        series = (spiral_model.resistance(geometry, frequency_hz, metal, temperature)
                  + 1j * omega * spiral_model.inductance(geometry))
        connect(0, None, 1 / series + 1j * omega * spiral_model.oxide_capacitance(geometry) / 2)
        if tank.get("shunt"):
            connect(0, None, 1 / tank["shunt"]["ohm"] + 1j * omega * tank_model.rppd_end_capacitance_f(tank["shunt"]))
    if external:
        connect(0, None, 1j * omega * tank["fixed_pf"] * 1e-12)
        if tank.get("load_ohm"):
            connect(0, None, 1 / tank["load_ohm"])
        if tank.get("output_match"):
            connect(0, None, output_match.tap_admittance(tank["output_match"], frequency_hz, cap_scale))
    excitation = np.zeros(size, dtype=complex)
    excitation[0] = 1.0
    return 1 / np.linalg.solve(matrix, excitation)[0]


def nodal_resonance_hz(tank, demand, code, corner="tt"):
    return brentq(lambda frequency: nodal_admittance(tank, demand, code, frequency, corner).imag, 0.8e9, 5e9,
                  xtol=1e3)


# the tank's batched solve

@pytest.mark.parametrize("name", ["plain", "shunted", "matched"])
@pytest.mark.parametrize("corner", corners.names())
@pytest.mark.parametrize("parts", [(True, True), (True, False), (False, False)])
def test_batched_solve_gives_the_bits_of_the_solve_at_one_point(subjects, demand, name, corner, parts):
    subject = subjects[name]
    codes = [code for code in CODES for _ in FREQUENCIES_HZ]
    frequencies = [frequency for _ in CODES for frequency in FREQUENCIES_HZ]
    batched = tank_model.network_admittances(subject, demand, codes, frequencies, corner, *parts)
    for code, frequency, found in zip(codes, frequencies, batched):
        assert found == nodal_admittance(subject, demand, code, frequency, corner, *parts)
        assert tank_model.network_admittance(subject, demand, code, frequency, corner, *parts) == found


def test_batched_solve_takes_a_corner_for_every_point(subjects, demand):
    subject = subjects["matched"]
    generator = random.Random(5)
    points = [(generator.randrange(tank_model.CODES), generator.uniform(0.8e9, 5e9),
               generator.choice(corners.names())) for _ in range(40)]
    batched = tank_model.network_admittances(subject, demand, *zip(*points))
    for (code, frequency, corner), found in zip(points, batched):
        assert found == nodal_admittance(subject, demand, code, frequency, corner)


def test_bank_capacitance_is_that_of_the_solve_at_one_point(tank, demand):
    found = tank_model.bank_capacitances_pf(tank, demand, range(tank_model.CODES), 2.165e9)
    for code, value in enumerate(found):
        admittance = nodal_admittance(tank, demand, code, 2.165e9, with_spiral=False, external=False)
        assert value == admittance.imag / (2 * math.pi * 2.165e9) * 1e12
    assert tank_model.bank_capacitance_pf(tank, demand, 7, 2.165e9) == found[7]


@pytest.mark.parametrize("scale", [1.0, 1.1, 0.9])
def test_tap_pairs_give_the_bits_of_the_tap_admittance(scale):
    frequencies = np.linspace(0.04e9, 5e9, 37)
    real_part, imaginary_part = output_match.tap_pairs(MATCH, frequencies, scale)
    for frequency, re, im in zip(frequencies, real_part, imaginary_part):
        assert complex(re, im) == output_match.tap_admittance(MATCH, frequency, scale)


# resonances found side by side

@pytest.mark.parametrize("name", ["plain", "shunted", "matched"])
def test_resonances_found_together_are_those_of_brentq(subjects, demand, name):
    pairs = [(code, corner) for corner in corners.names() for code in CODES]
    found = tank_model.resonances_hz(copy.deepcopy(subjects[name]), demand, pairs)
    for (code, corner), root in zip(pairs, found):
        assert type(root) is float
        assert root == nodal_resonance_hz(subjects[name], demand, code, corner)


@pytest.mark.parametrize("function, low, high, xtol", [
    (lambda x: math.tan(x / 3) - 0.2, -4.0, 4.0, 2e-12),
    (lambda x: x ** 3 - 2 * x - 5, 0.0, 4.0, 1e-6),
    (lambda x: math.exp(x) - 3.0, -4.0, 4.0, 1e-3),
    (lambda x: x, 0.0, 1.0, 2e-12),
])
def test_brent_search_ends_where_brentq_does(function, low, high, xtol):
    search = tank_model.brent_search(low, high, function(low), function(high), xtol)
    [root] = tank_model.run_searches([search], lambda indices, points: [function(point) for point in points])
    assert root == brentq(function, low, high, xtol=xtol)


def test_a_code_without_resonance_raises_for_the_first_in_order(tank, demand):
    with pytest.raises(tank_model.TankError, match="code 3 has no resonance between 3 and 5 GHz at tt"):
        tank_model.resonances_hz(tank, demand, [(3, "tt"), (30, "tt")], low_hz=3e9, high_hz=5e9)


# caches and a changed tank

def test_a_changed_tank_gets_a_model_of_its_own(tank, demand):
    changed = copy.deepcopy(tank)
    before = tank_model.network_admittance(changed, demand, 11, 2.1e9)
    root = tank_model.resonance_hz(changed, demand, 11)
    capacitance = tank_model.bank_capacitance_pf(changed, demand, 11, 2.1e9)

    changed["bits"][2]["coupling"]["c_pf"] *= 0.8
    changed["fixed_pf"] += 0.05
    after = tank_model.network_admittance(changed, demand, 11, 2.1e9)
    assert after != before
    assert after == nodal_admittance(changed, demand, 11, 2.1e9)
    assert tank_model.resonance_hz(changed, demand, 11) == nodal_resonance_hz(changed, demand, 11) != root
    assert tank_model.bank_capacitance_pf(changed, demand, 11, 2.1e9) != capacitance

    changed["spiral"] = dict(changed["spiral"], d_um=changed["spiral"]["d_um"] + 1.0)
    assert tank_model.network_admittance(changed, demand, 11, 2.1e9) == nodal_admittance(changed, demand, 11, 2.1e9)


def test_a_changed_supply_gets_a_model_of_its_own(tank, demand):
    lower = dataclasses.replace(demand, vbias_v=demand.vbias_v * 0.97)
    assert tank_model.network_admittance(tank, lower, 21, 2.1e9) == nodal_admittance(tank, lower, 21, 2.1e9)
    assert (tank_model.network_admittance(tank, lower, 21, 2.1e9)
            != tank_model.network_admittance(tank, demand, 21, 2.1e9))


# spiral search on the diameter grid

def grid_shapes():
    for w_um in tank_spiral.SPIRAL_WIDTHS_UM:
        s_um = tank_spiral.spiral_space(w_um)
        for turns in tank_spiral.SPIRAL_TURNS:
            smallest = tank_spiral.minimum_diameter_um(w_um, s_um, turns)
            outer = tank_spiral.outer_diameter_um(w_um, s_um, 0.0, turns)
            largest = tank_spiral.MARKER_LIMIT_UM - 2 * tank_spiral.MARKER_MARGIN_UM - outer
            if largest > smallest:
                yield w_um, s_um, turns, smallest, largest


def inductance_nh(w_um, s_um, d_um, turns):
    return spiral_model.inductance(spiral_model.from_micrometres(w_um, s_um, d_um, turns)) * 1e9


def test_inductance_rises_with_the_diameter_within_the_slope_bound():
    for w_um, s_um, turns, smallest, largest in grid_shapes():
        diameters = np.linspace(smallest, largest, 60)
        values = np.array([inductance_nh(w_um, s_um, d_um, turns) for d_um in diameters])
        slopes = np.diff(values) / np.diff(diameters)
        assert np.all(slopes > 0)
        assert np.max(slopes) < tank_spiral.SPIRAL_SLOPE_NH_PER_UM / 10


def test_grid_cell_is_the_rounded_root_of_brentq():
    generator = random.Random(11)
    shapes = list(grid_shapes())
    for trial in range(300):
        w_um, s_um, turns, smallest, largest = generator.choice(shapes)
        if trial % 5 == 0:
            # exactly on an edge of a cell, and a hair either side
            edge = (generator.randrange(round(smallest * 100) + 2, round(largest * 100) - 1) - 0.5) * 0.01
            target = inductance_nh(w_um, s_um, edge, turns) + generator.choice((0.0, 1e-12, -1e-12))
        else:
            target = generator.uniform(inductance_nh(w_um, s_um, smallest, turns),
                                       inductance_nh(w_um, s_um, largest, turns))
        expected = round(brentq(lambda d_um: inductance_nh(w_um, s_um, d_um, turns) - target, smallest, largest)
                         / tank_spiral.SPIRAL_GRID_UM)
        assert tank_spiral.grid_cell(w_um, s_um, turns, smallest, largest, target) == expected


def spiral_search(inductance, frequency_hz):
    best = None
    for w_um, s_um, turns, smallest, largest in grid_shapes():
        def error(d_um):
            return inductance_nh(w_um, s_um, d_um, turns) - inductance

        if error(smallest) > 0 or error(largest) < 0:
            continue
        grid = tank_spiral.SPIRAL_GRID_UM
        d_um = max(round(round(brentq(error, smallest, largest) / grid) * grid, 2), smallest)
        try:
            tank_spiral.check_spiral({"w_um": w_um, "s_um": s_um, "d_um": d_um, "turns": turns})
        except tank_model.TankError:
            continue
        geometry = spiral_model.from_micrometres(w_um, s_um, d_um, turns)
        quality = (2 * math.pi * frequency_hz * spiral_model.inductance(geometry)
                   / spiral_model.resistance(geometry, frequency_hz))
        if best is None or quality > best[0]:
            best = (quality, w_um, s_um, d_um, turns)
    return tank_spiral.spiral_entry(*best[1:], frequency_hz)


@pytest.mark.parametrize("inductance", [0.9, 1.7, 2.4315, 3.0, 5.5])
def test_spiral_search_picks_the_spiral_of_the_full_search(inductance):
    found = tank_spiral.spiral_for(inductance, 2.165e9)
    assert found == spiral_search(inductance, 2.165e9)
    found["d_um"] = 0.0
    assert tank_spiral.spiral_for(inductance, 2.165e9) == spiral_search(inductance, 2.165e9)


# the output match's cost

@pytest.fixture(scope="module")
def tank_two(demand):
    return tanks.design_tank("tank_two", 0.3, 1500.0, demand, output_match=MATCH)


def random_caps(generator):
    return {"c_top_pf": generator.uniform(0.05, 7.5), "c_bottom_pf": generator.uniform(0.05, 7.5),
            "c_series_pf": generator.uniform(0.05, 7.5), "bleed_ohm": 20000.0, "load_ohm": 50.0}


def test_worst_reflection_from_stored_admittances_is_that_of_the_scalar_cost(tank_two, demand):
    bands = output_match.profile_bands(demand)
    worst = output_match.WorstReflection(tank_two, bands)
    generator = random.Random(3)
    for values in [MATCH] + [random_caps(generator) for _ in range(30)]:
        assert worst(values) == output_match.worst_reflection_db(tank_two, values, bands)


def test_worst_reflection_solves_the_loaded_tank_when_codes_come_close(tank_two, demand, monkeypatch):
    monkeypatch.setattr(output_match, "TIE_GUARD", 10.0)
    bands = output_match.profile_bands(demand)
    worst = output_match.WorstReflection(tank_two, bands)
    generator = random.Random(4)
    for values in [random_caps(generator) for _ in range(5)]:
        assert worst(values) == output_match.worst_reflection_db(tank_two, values, bands)


def test_worst_reflection_of_a_band_at_the_end_of_the_bank(tank_two, demand):
    top = tank_two["f0_ghz_per_code"][0]
    bands = [(top - 0.02, top, top + 0.02)]
    worst = output_match.WorstReflection(tank_two, bands)
    assert worst(MATCH) == output_match.worst_reflection_db(tank_two, MATCH, bands)


def test_impedances_from_stored_admittances_are_those_of_output_impedance(tank_two):
    supply = tank_model.supply_of(tank_two)
    own = dict(tank_two, output_match=None)
    codes = [3, 11, 19]
    frequencies = [1.9e9, 2.2e9, 2.45e9]
    admittances = np.array([tank_model.network_admittance(own, supply, code, frequency)
                            for code, frequency in zip(codes, frequencies)])
    found = output_match.impedance_from(admittances, MATCH, frequencies)
    for code, frequency, impedance in zip(codes, frequencies, found):
        assert impedance == output_match.output_impedance(tank_two, MATCH, code, frequency)


# the Cex bank's stacked equations

@pytest.fixture(scope="module")
def first(demand, table):
    return input_stage.size(demand, table)


def test_stacked_edge_reflections_are_those_of_one_call_per_corner(demand, table, first):
    bank = cex_bank.build(0.55, 0.08, 7.3)
    devices = cex_bank.Devices(table)(2.7)
    for profile in demand.profiles:
        band = cex_bank.band_request(demand, profile)
        stacked = cex_bank.edge_reflections(devices, first, bank, band)
        for code, found in zip(cex_bank.CODES, stacked):
            match = cex_bank.match_of(first, bank.loads(code)[0], bank.lg_nh)
            expected = None
            for corner, device in devices.items():
                frequencies, values = cex_bank.band_reflection(device, match, band, corner, 16, bank.extra_ff(code))
                value, frequency = equations.worst_of_band(frequencies, values)
                if expected is None or value > expected[0]:
                    expected = (value, corner, frequency)
            assert found == expected


def test_kept_ls_resistances_are_those_of_the_spiral(first):
    spiral = input_stage.Spiral(first["ls"]["w_um"], first["ls"]["s_um"], first["ls"]["turns"])
    for corner in ("tt", "fast_hot"):
        passive = passives.at_corner(corner)
        for d_um in (first["ls"]["d_um"], first["ls"]["d_um"] + 3.0):
            kept = cex_bank.spiral_resistances(spiral.w_um, spiral.s_um, spiral.turns, d_um, 1.85, 1.99, 16, corner)
            frequencies = np.linspace(1.85, 1.99, 16) * 1e9
            assert kept.tolist() == [spiral.resistance_ohm(d_um, frequency, passive.metal, passive.temperature_c)
                                     for frequency in frequencies]


# the lna model's stored figures

@pytest.fixture(scope="module")
def model(demand, table, first, tank, tank_two):
    stage = stage_two.design(demand, table=table)
    bank = cex_bank.build(0.55, 0.08, 7.3)
    match = output_match.evaluate(tank_two, MATCH, demand)
    design = profiles.Design(demand, first, stage, bank, tank, tank_two, match, table)
    return profiles.Model(design, demand.profiles[1])


SETTING = profiles.Setting(3.0, 2.0, 1, 12, 14)


def test_prefetched_tank_admittances_are_those_of_tank_impedance(model):
    frequencies = [*np.linspace(1.92e9, 2.17e9, 7), *model.tone_frequencies(2.045e9).values()]
    model.prefetch(SETTING, frequencies)
    for frequency in frequencies:
        for node, code in (("t1", SETTING.tank1_code), ("t2", SETTING.tank2_code)):
            expected = 1 / tank_model.tank_impedance(model.tanks[node], code, frequency / 1e9, model.corner)
            assert model.tank_admittance(node, code, frequency) == expected


def test_shared_two_tone_solutions_give_the_same_intercepts(model):
    tones = model.two_tone(SETTING, 2.045e9)
    for junction in model.nonlinear_devices(SETTING):
        assert model.iip3_dbm(SETTING, 2.045e9, nonlinear=[junction], tones=tones) == \
            model.iip3_dbm(SETTING, 2.045e9, nonlinear=[junction])


def test_kept_input_values_and_elements_are_those_worked_out_afresh(model, table):
    q1 = model.device(input_stage.Q1, SETTING.stage_one_ma)
    design = model.design
    match = cex_bank.match_of(design.first, design.bank.fixed["c_pf"], design.bank.lg_nh)
    for frequency in (1.93e9, 2.1e9):
        assert model.input_parameters(q1, SETTING, frequency) == input_stage.parameters(
            q1, match, frequency, model.band, model.corner, extra_ff=design.bank.extra_ff(SETTING.cex_code))
    elements = {element.name: element for element in model.nonlinear_devices(SETTING)}
    a1, a2, a3 = profiles.series(stage_two.Q3, SETTING.stage_two_ma, "tt", table)
    assert (elements["q3"].a1, elements["q3"].a2, elements["q3"].a3) == (a1, a2, a3)
    assert (elements["tank_two"].a2, elements["tank_two"].a3) == profiles.bank_charge(
        design.tank_two, SETTING.tank2_code, design.request)
    assert model.s21_db(SETTING, 2.0e9) == model.figures(SETTING, 2.0e9)["s21_db"]


# progress

def test_progress_goes_to_stderr(capsys):
    sizing.progress("output match, pass 3 of 8")
    captured = capsys.readouterr()
    assert captured.err == "cestune size: output match, pass 3 of 8\n"
    assert captured.out == ""


def test_tank_two_reports_every_pass(demand, monkeypatch):
    monkeypatch.setattr(output_match.tanks, "design_tank", lambda *arguments, **options: {"unit": {
        "l_um": 0.3, "finger_um": 1.0, "ng": 4, "lsb_devices": 1}})
    monkeypatch.setattr(output_match, "starting_values", lambda *arguments: dict(MATCH))
    monkeypatch.setattr(output_match, "design_output_match", lambda tank, request, start: {"values": dict(
        start, c_top_pf=start["c_top_pf"] * 1.5)})
    monkeypatch.setattr(output_match, "evaluate", lambda *arguments: {})
    lines = []
    output_match.design_tank_two(0.3, 1500.0, demand, report=lines.append)
    assert lines == [f"output match, pass {number} of {output_match.PASSES}" for number in
                     range(1, output_match.PASSES + 1)]


def test_a_front_shared_by_the_stage_two_currents_solves_as_one_network(model):
    for stage_two_ma in (1.5, 3.0):
        setting = dataclasses.replace(SETTING, stage_two_ma=stage_two_ma)
        network = model.network(setting, 2.0e9)
        front = model.fronts[(setting.stage_one_ma, setting.cex_code, setting.tank1_code, 2.0e9)]
        size = len(network.names)
        matrix = np.zeros((size, size), dtype=complex)
        for stamp in front.stamps + network.stamps:
            if stamp[0] == "y":
                _, a, b, y = stamp
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i is not None and j is not None:
                        matrix[i, j] += sign * y
            else:
                _, out, into, positive, negative, gm = stamp
                for row, row_sign in ((out, 1), (into, -1)):
                    for column, column_sign in ((positive, 1), (negative, -1)):
                        if row is not None and column is not None:
                            matrix[row, column] += row_sign * column_sign * gm
        assert np.array_equal(network.solve().impedance, np.linalg.inv(matrix))


# the tank search

@pytest.mark.parametrize("c_pf", [0.35, 2.8, 7.5, 11.2, 30.1])
def test_kept_coupling_caps_are_those_worked_out_afresh(c_pf):
    count = math.ceil(c_pf / tanks.COUPLING_LARGEST_PF)
    piece = passives.cmim(c_pf / count)
    while passives.cmim_capacitance(piece["w_um"], piece["l_um"]) * 1e12 * count < c_pf:
        piece = passives.cmim(piece["c_pf"] + 0.002)
    found = tanks.coupling_caps(c_pf)
    assert found == dict(piece, count=count)
    found["count"] = 0
    assert tanks.coupling_caps(c_pf)["count"] == count


def full_coverage(tank, demand):
    ranges = {}
    for corner in corners.names():
        high, low = (nodal_resonance_hz(tank, demand, code, corner) / 1e9 for code in (0, tank_model.CODES - 1))
        ranges[corner] = [round(low, 4), round(high, 4)]
    roots = [nodal_resonance_hz(tank, demand, code) for code in (0, 1, 2)]
    largest = max(roots[0] - roots[1], roots[1] - roots[2]) / 1e9
    return not tanks.coverage_misses(ranges, largest, demand)


@pytest.mark.parametrize("extra_pf", [0.0, 0.05, 0.4])
def test_coverage_checked_at_tt_first_is_the_full_check(tank, demand, extra_pf):
    changed = dict(tank, fixed_pf=tank["fixed_pf"] + extra_pf)
    assert tanks.coverage(changed, demand)[0] == full_coverage(changed, demand)


def first_covering(name, fixed_pf, load_ohm, demand, target_ohm):
    """The unit of the best score that covers, with every unit checked in turn as the search first did it."""
    low_ghz, high_ghz = tank_model.tuning_range(demand)
    middle_hz = math.sqrt(low_ghz * high_ghz) * 1e9
    divider = tanks.gate_divider(demand)
    high = [tank_model.bias_node_v({"divider": divider}, tank_model.supplies(demand, corner)[0])
            - tank_model.supplies(demand, corner)[1] for corner in corners.names()]
    supply = {name: getattr(demand, name) for name in tank_model.SUPPLY_FIELDS}
    candidates = sorted({key[1:] for key in tank_model.varactor_table()
                         if key[0] == "tt" and key[1] in tanks.VARACTOR_LENGTHS_UM})
    for lsb_devices in tanks.LSB_DEVICES:
        best = None
        for l_um, finger_um, ng in candidates:
            entry = {"l_um": l_um, "finger_um": finger_um, "ng": ng, "w_um": round(finger_um * ng, 4),
                     "rf_mode": varactor.RF_MODE, "lsb_devices": lsb_devices,
                     "c_on_max_pf": round(tanks.largest_on_capacitance_ff(l_um, finger_um, ng, high) * 1e-3, 7)}
            try:
                trial = tanks.trial_tank(name, entry, float(fixed_pf), load_ohm, supply, divider, None)
                for _ in range(3):
                    trial["spiral"] = spiral_search(tanks.centred_inductance_nh(trial, demand), middle_hz)
                if not full_coverage(trial, demand):
                    continue
            except (tank_model.TankError, ValueError):
                continue
            resistance = 1 / nodal_admittance(trial, demand, tank_model.CODES // 2, middle_hz).real
            if target_ohm is not None and resistance >= tanks.TARGET_HEADROOM * target_ohm:
                score = (1, -trial["spiral"]["marker_um"])
            else:
                score = (0, resistance)
            if best is None or score > best[0]:
                best = (score, trial)
        if best is not None:
            return best[1]
    return None


@pytest.mark.parametrize("fixed_pf, load_ohm, target_ohm", [(0.35, 2000.0, None), (0.2, None, 150.0)])
def test_tank_search_picks_the_unit_of_the_search_in_turn(demand, fixed_pf, load_ohm, target_ohm):
    expected = first_covering("tank_one", fixed_pf, load_ohm, demand, target_ohm)
    found = tanks.design_tank("tank_one", fixed_pf, load_ohm, demand, target_ohm=target_ohm)
    assert found["unit"] == expected["unit"]
    assert {key: found["spiral"][key] for key in expected["spiral"]} == expected["spiral"]

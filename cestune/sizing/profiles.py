"""Small-signal model of the whole lna, its S21, NF and IIP3 estimates, and the gain split of every profile.

The model is a nodal solve of the hybrid-pi npn13G2 devices of the cached table, the input network of the
input-stage equations, the two tanks of the tank sizing and the output match. Noise is the thermal noise of
every lossy element at the corner temperature, the shot noise of every base and collector current and the
source resistor at 290 K. The load resistor's noise is left out, as a two-port noise figure counts only the
noise that the amplifier adds.
"""

import math
from dataclasses import dataclass

import numpy as np

from cestune import spiral as spiral_model
from cestune.sizing import cex_bank, equations, hbt, input_stage, passives, stage_two, tank_model

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
REFERENCE_K = 290.0

S21_MIN_DB = 15.0
NF_MAX_DB = 3.0
IIP3_MIN_DBM = -10.0
# held back at tt so that the other corners, where the tanks are calibrated again, keep the rows
MARGINS = {"s21_db": 1.5, "nf_db": 0.5, "iip3_dbm": 1.5}

STAGE_ONE_RATIO = 1.3
# the candidates span a little less, so that the DAC's rounding keeps the ratio
STAGE_ONE_SPAN = 1.28
STAGE_ONE_STEPS = 3
STAGE_TWO_STEP_MA = 0.5
BAND_POINTS = 7
PEAK_SPAN_GHZ = (1.5, 3.0)
PEAK_POINTS = 301
# a tuning range that reaches within this share of the span's ends moves the span out to it
PEAK_SPAN_CLEARANCE = 0.1
IIP3_SPACING_HZ = 40e6


class ProfileError(ValueError):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


ZERO = np.complex128(0)


class Network:
    """Nodal admittance matrix at one frequency, with the noise sources that go with its elements."""

    def __init__(self, frequency_hz, temperature_c):
        self.frequency_hz = frequency_hz
        self.omega = 2 * math.pi * frequency_hz
        self.kelvin = temperature_c + 273.15
        self.names = {}
        self.stamps = []
        self.noise = []
        self.base = {}
        self.summed = None

    def node(self, name):
        if name == "gnd":
            return None
        return self.names.setdefault(name, len(self.names))

    def add(self, a, b, admittance, kelvin=None):
        """A two-terminal element; its thermal noise is 4kT Re(Y), at the circuit's temperature unless given."""
        self.stamps.append(("y", self.node(a), self.node(b), complex(admittance)))
        if admittance.real > 0 and kelvin != 0:
            temperature = self.kelvin if kelvin is None else kelvin
            self.noise.append((a, b, 4 * BOLTZMANN * temperature * admittance.real))

    def capacitor(self, a, b, c_f):
        self.add(a, b, 1j * self.omega * c_f)

    def transconductance(self, out, into, positive, negative, gm):
        self.stamps.append(("g", self.node(out), self.node(into), self.node(positive), self.node(negative), gm))

    def shot(self, a, b, current_a):
        self.noise.append((a, b, 2 * CHARGE * abs(current_a)))

    def entries(self):
        """The matrix entries, each summed over the stamps in order, from those of the network it was branched
        from."""
        found = dict(self.base)
        for stamp in self.stamps:
            if stamp[0] == "y":
                _, a, b, y = stamp
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i is not None and j is not None:
                        found[i, j] = found.get((i, j), ZERO) + sign * y
            else:
                _, out, into, positive, negative, gm = stamp
                for row, row_sign in ((out, 1), (into, -1)):
                    for column, column_sign in ((positive, 1), (negative, -1)):
                        if row is not None and column is not None:
                            found[row, column] = found.get((row, column), ZERO) + row_sign * column_sign * gm
        return found

    def branch(self):
        """A copy to add more elements to; the entries so far are summed once for all copies."""
        if self.summed is None or self.summed[0] != len(self.stamps):
            self.summed = (len(self.stamps), self.entries())
        copy = object.__new__(Network)
        copy.__dict__.update(self.__dict__)
        copy.names, copy.noise, copy.stamps = dict(self.names), list(self.noise), []
        copy.base, copy.summed = self.summed[1], None
        return copy

    def solve(self):
        size = len(self.names)
        matrix = np.zeros((size, size), dtype=complex)
        entries = self.entries()
        if entries:
            rows, columns = zip(*entries)
            matrix[rows, columns] = list(entries.values())
        return Solution(self, np.linalg.inv(matrix))


@dataclass
class Solution:
    network: Network
    impedance: np.ndarray

    def z(self, observed, injected):
        """Voltage at node observed for a unit current injected into node injected."""
        if observed == "gnd" or injected == "gnd":
            return 0.0
        names = self.network.names
        return self.impedance[names[observed], names[injected]]

    def between(self, observed, a, b):
        """Voltage at observed for a unit current from node b into node a."""
        return self.z(observed, a) - self.z(observed, b)


def add_hbt(network, name, collector, base, emitter, device, current_ma):
    """Hybrid-pi npn13G2 group with rb, re, Cmu to the external base and its shot noise."""
    inner_base, inner_emitter = f"{name}_bi", f"{name}_ei"
    network.add(base, inner_base, 1 / device.rb_ohm)
    network.add(inner_base, inner_emitter, device.gpi_s + 1j * network.omega * device.cpi_f, kelvin=0)
    network.add(inner_emitter, emitter, 1 / device.re_ohm)
    network.capacitor(base, collector, device.cmu_f)
    network.transconductance(collector, inner_emitter, inner_base, inner_emitter, device.gm_s)
    network.shot(inner_base, inner_emitter, device.ib_ua * 1e-6)
    network.shot(collector, inner_emitter, current_ma * 1e-3)
    return inner_base, inner_emitter


@dataclass
class Design:
    """Everything that the model of one profile needs, apart from the currents and codes."""

    request: object
    first: dict
    stage: stage_two.Design
    bank: cex_bank.Bank
    tank_one: dict
    tank_two: dict
    match: dict
    table: dict


@dataclass(frozen=True)
class Setting:
    stage_one_ma: float
    stage_two_ma: float
    cex_code: int
    tank1_code: int
    tank2_code: int


@dataclass(frozen=True)
class Junction:
    """Power-series coefficients of one npn13G2 group's collector current in its internal VBE, and its
    forward transit time, whose diffusion charge carries the same series."""

    name: str
    collector: str
    a1: float
    a2: float
    a3: float
    transit_s: float

    @property
    def control(self):
        return f"{self.name}_bi", f"{self.name}_ei"

    def injections(self, current, frequency_hz):
        charge = 2j * math.pi * frequency_hz * self.transit_s * current
        return [(f"{self.name}_ei", self.collector, current), (f"{self.name}_ei", f"{self.name}_bi", charge)]


@dataclass(frozen=True)
class Varactors:
    """Second- and third-order charge of a tank's varactor bank, in the voltage of its tank node."""

    name: str
    node: str
    a2: float
    a3: float

    @property
    def control(self):
        return self.node, "gnd"

    def injections(self, charge, frequency_hz):
        return [("gnd", self.node, 2j * math.pi * frequency_hz * charge)]


def bank_charge(tank, code, request, corner="tt", step_v=0.05):
    """Charge coefficients (C/V^2, C/V^3) of a tank's varactors at a code, seen from the tank node.

    Each unit's C(V) about its plateau gives q2 = C'/2 and q3 = C''/6; the coupling and decoupling caps in
    series pass a fraction k of the tank voltage to the unit and the same fraction of its current back, so
    the node sees k^3 q2 and k^4 q3.
    """
    curve = tank_model.unit_curve(tank, corner)
    states = tank_model.plateau_vgb(tank, request, corner)
    second = third = 0.0
    for bit, entry in enumerate(tank["bits"]):
        vgb = states[code >> bit & 1]
        below, centre, above = (curve.at(vgb + offset)[0] * 1e-15 for offset in (-step_v, 0.0, step_v))
        slope = (above - below) / (2 * step_v)
        bend = (above - 2 * centre + below) / step_v ** 2
        units = entry["devices"]
        coupling = entry["coupling"]["count"] * entry["coupling"]["c_pf"] * 1e-12
        decoupling = entry["decoupling"]["count"] * entry["decoupling"]["c_pf"] * 1e-12
        outer = coupling * decoupling / (coupling + decoupling)
        share = outer / (outer + units * centre)
        second += units * slope / 2 * share ** 3
        third += units * bend / 6 * share ** 4
    return second, third


def series(group, current_ma, corner, table):
    """First three power-series coefficients of a group's collector current in its internal VBE.

    The table's gm is written as gm = Ic y / VT, where y falls slowly from 1 as the density rises, and y is
    fitted as a parabola in x = log(Ic) through the four rows nearest the current of one instance. Then
    g' = dgm/dIc = (y + y') / VT and g'' = (y' + y'') / (VT Ic), and a2 = gm g' / 2 and
    a3 = gm (g'^2 + gm g'') / 6, which give gm / (2 VT) and gm / (6 VT^2) for an ideal exponential.
    """
    rows = sorted(table[(corner, group.nx)], key=lambda row: row["ic_ma"])
    currents = np.array([row["ic_ma"] for row in rows]) * 1e-3
    vt = thermal_voltage(rows[0]["temp_c"])
    ideality = np.array([row["gm_ms"] for row in rows]) * 1e-3 * vt / currents
    per_instance = current_ma * 1e-3 / group.instances
    if not currents[0] <= per_instance <= currents[-1]:
        raise ProfileError(f"{current_ma} mA lies outside the table of Nx {group.nx} at {corner}")
    x = math.log(per_instance)
    nearest = np.argsort(np.abs(np.log(currents) - x))[:4]
    fit = np.polyfit(np.log(currents[nearest]), ideality[nearest], 2)
    y = float(np.polyval(fit, x))
    slope = float(np.polyval(np.polyder(fit), x))
    bend = float(np.polyval(np.polyder(fit, 2), x))
    gm = per_instance * y / vt
    first = (y + slope) / vt
    second = (slope + bend) / (vt * per_instance)
    return (gm * group.instances, gm * first / 2 * group.instances,
            gm * (first ** 2 + gm * second) / 6 * group.instances)


def bare(tank):
    """The tank alone: the fixed capacitance, load and output match that the tank sizing assumed are in the model."""
    return None if tank is None else dict(tank, fixed_pf=0.0, load_ohm=None, output_match=None)


class Model:
    """The lna of one design at one corner, for one profile's band."""

    def __init__(self, design, profile, corner="tt"):
        self.design = design
        self.profile = profile
        self.corner = corner
        self.band = cex_bank.band_request(design.request, profile)
        self.passive = passives.at_corner(corner)
        self.tanks = {"t1": bare(design.tank_one), "t2": bare(design.tank_two)}
        self.devices = {}
        self.impedances = {}
        self.inputs = {}
        self.elements = {}
        self.fronts = {}
        self.emitters = {}

    def device(self, group, current_ma):
        key = (group, round(current_ma, 6))
        if key not in self.devices:
            self.devices[key] = hbt.operating(group, current_ma, self.corner, self.design.table)
        return self.devices[key]

    def emitter_admittance(self, frequency_hz):
        """Admittance of Q3's emitter spiral, its series resistance at the corner's metal and temperature."""
        if frequency_hz not in self.emitters:
            spiral = self.design.stage.degeneration
            geometry = spiral_model.from_micrometres(spiral["w_um"], spiral["s_um"], spiral["d_um"], spiral["turns"])
            resistance = spiral_model.resistance(geometry, frequency_hz, self.passive.metal,
                                                 self.passive.temperature_c)
            omega = 2 * math.pi * frequency_hz
            self.emitters[frequency_hz] = 1 / (resistance + 1j * omega * spiral["l_nh"] * 1e-9)
        return self.emitters[frequency_hz]

    def tank_admittance(self, node, code, frequency_hz):
        """Admittance of a tank's own subcircuit, which the currents of a setting leave alone."""
        key = (node, code, frequency_hz)
        if key not in self.impedances:
            self.impedances[key] = 1 / tank_model.tank_impedance(self.tanks[node], code, frequency_hz / 1e9,
                                                                 self.corner)
        return self.impedances[key]

    def prefetch(self, setting, frequencies_hz):
        """Both tanks' admittances at the setting's codes and the frequencies, in one solve per tank."""
        for node, code in (("t1", setting.tank1_code), ("t2", setting.tank2_code)):
            tank = self.tanks[node]
            missing = [frequency for frequency in dict.fromkeys(frequencies_hz)
                       if (node, code, frequency) not in self.impedances]
            if tank is None or not missing:
                continue
            frequencies = np.asarray(missing, dtype=float) / 1e9 * 1e9
            admittances = tank_model.network_admittances(tank, tank_model.supply_of(tank), [code] * len(missing),
                                                         frequencies, self.corner, external=False)
            for frequency, impedance in zip(missing, 1 / admittances):
                self.impedances[(node, code, frequency)] = 1 / complex(impedance)

    def input_parameters(self, q1, setting, frequency_hz):
        """The input equations' values, which only the stage-one current and the Cex code change."""
        key = (round(setting.stage_one_ma, 6), setting.cex_code, frequency_hz)
        if key not in self.inputs:
            design = self.design
            match = cex_bank.match_of(design.first, design.bank.fixed["c_pf"], design.bank.lg_nh)
            self.inputs[key] = input_stage.parameters(q1, match, frequency_hz, self.band, self.corner,
                                                      extra_ff=design.bank.extra_ff(setting.cex_code))
        return self.inputs[key]

    def front(self, setting, frequency_hz):
        """The network up to the base of Q3, which the stage-two current leaves alone; a branch of it is
        returned."""
        key = (setting.stage_one_ma, setting.cex_code, setting.tank1_code, frequency_hz)
        if key not in self.fronts:
            self.fronts[key] = self.input_side(setting, frequency_hz)
        return self.fronts[key].branch()

    def lg_impedance(self, values, omega):
        """Off-chip Lg with the loss of its Q at the band centre, as the sp, noise and ip3 benches place it."""
        return values["rlg"] + 1j * omega * values["lg"]

    def input_side(self, setting, frequency_hz):
        design = self.design
        network = Network(frequency_hz, self.passive.temperature_c)
        scale = self.passive.cap_scale
        source = design.request.source_ohm

        # source, package and input network
        q1 = self.device(input_stage.Q1, setting.stage_one_ma)
        values = self.input_parameters(q1, setting, frequency_hz)
        network.add("package", "gnd", 1 / source, kelvin=REFERENCE_K)
        network.add("package", "rfin", 1 / self.lg_impedance(values, network.omega))
        network.capacitor("rfin", "gnd", values["cpad"])
        network.capacitor("rfin", "b1", values["cin"])
        network.add("b1", "gnd", 1 / values["rfeed"])
        network.capacitor("b1", "gnd", values["cbase"])
        network.capacitor("b1", "e1", values["cex"])
        unit = design.bank.unit["c_pf"] * 1e-12 * scale
        for _ in range(setting.cex_code):
            network.add("b1", "e1", 1 / (cex_bank.SWITCH_ON_OHM + 1 / (1j * network.omega * unit)))
        network.capacitor("e1", "gnd", values["cls"])
        network.add("e1", "gnd", 1 / (values["rls"] + 1j * network.omega * values["ls"]))

        # stage one
        add_hbt(network, "q1", "c1", "b1", "e1", q1, setting.stage_one_ma)
        q2 = self.device(input_stage.Q2, setting.stage_one_ma)
        add_hbt(network, "q2", "t1", "gnd", "c1", q2, setting.stage_one_ma)
        if self.tanks["t1"] is not None:
            network.add("t1", "gnd", self.tank_admittance("t1", setting.tank1_code, frequency_hz))

        # stage two
        stage = design.stage
        network.capacitor("t1", "b3", stage.cc["c_pf"] * 1e-12 * scale)
        if stage.cb is not None:
            network.capacitor("b3", "gnd", stage.cb["c_pf"] * 1e-12 * scale)
        network.add("b3", "gnd", 1 / stage.rb["ohm"])
        return network

    def network(self, setting, frequency_hz):
        design = self.design
        network = self.front(setting, frequency_hz)
        scale = self.passive.cap_scale
        stage = design.stage

        # stage two from the base of Q3
        q3 = self.device(stage_two.Q3, setting.stage_two_ma)
        add_hbt(network, "q3", "c3", "b3", "e3", q3, setting.stage_two_ma)
        network.add("e3", "gnd", self.emitter_admittance(frequency_hz))
        network.capacitor("e3", "gnd", stage.degeneration["c_end_pf"] * 1e-12)
        q4 = self.device(stage_two.Q4, setting.stage_two_ma)
        add_hbt(network, "q4", "t2", "gnd", "c3", q4, setting.stage_two_ma)
        if self.tanks["t2"] is not None:
            network.add("t2", "gnd", self.tank_admittance("t2", setting.tank2_code, frequency_hz))

        # output match and load
        if design.match is not None:
            caps = design.match["values"]
            network.capacitor("t2", "tap", caps["c_top_pf"] * 1e-12 * scale)
            network.capacitor("tap", "gnd", caps["c_bottom_pf"] * 1e-12 * scale)
            network.add("tap", "gnd", 1 / caps["bleed_ohm"])
            network.capacitor("tap", "rfout", caps["c_series_pf"] * 1e-12 * scale)
            network.add("rfout", "gnd", 1 / design.request.load_ohm, kelvin=0)
        return network

    def solved(self, setting, frequency_hz):
        network = self.network(setting, frequency_hz)
        return network, network.solve()

    def input_impedance(self, setting, frequency_hz):
        """Impedance into the package side of Lg, with the source taken away."""
        _, solution = self.solved(setting, frequency_hz)
        return 1 / (1 / solution.z("package", "package") - 1 / self.design.request.source_ohm)

    def gain_db(self, solution):
        source = self.design.request.source_ohm
        load = self.design.request.load_ohm
        gain = solution.z("rfout", "package") / source
        s21 = 2 * gain * math.sqrt(source / load)
        return 20 * math.log10(abs(s21))

    def s21_db(self, setting, frequency_hz):
        return self.gain_db(self.solved(setting, frequency_hz)[1])

    def figures(self, setting, frequency_hz):
        """S21 and NF in dB at one frequency."""
        network, solution = self.solved(setting, frequency_hz)
        source = self.design.request.source_ohm
        total = 0.0
        for a, b, density in network.noise:
            total += density * abs(solution.between("rfout", a, b)) ** 2
        from_source = 4 * BOLTZMANN * REFERENCE_K / source * abs(solution.z("rfout", "package")) ** 2
        return {"s21_db": self.gain_db(solution), "nf_db": 10 * math.log10(total / from_source)}

    def nonlinear_devices(self, setting):
        """Q1 and Q3 with the power series of their collector current from the cached table, and the varactor
        banks of both tanks."""
        found = []
        for name, group, current, collector in (("q1", input_stage.Q1, setting.stage_one_ma, "c1"),
                                                ("q3", stage_two.Q3, setting.stage_two_ma, "c3")):
            if (name, current) not in self.elements:
                device = self.device(group, current)
                a1, a2, a3 = series(group, current, self.corner, self.design.table)
                self.elements[(name, current)] = Junction(name, collector, a1, a2, a3, device.cpi_f / device.gm_s)
            found.append(self.elements[(name, current)])
        for name, node, code in (("tank_one", "t1", setting.tank1_code), ("tank_two", "t2", setting.tank2_code)):
            tank = getattr(self.design, name)
            if tank is not None:
                if (name, code) not in self.elements:
                    charge = bank_charge(tank, code, self.design.request, self.corner)
                    self.elements[(name, code)] = Varactors(name, node, *charge)
                found.append(self.elements[(name, code)])
        return found

    @staticmethod
    def tone_frequencies(centre_hz, spacing_hz=IIP3_SPACING_HZ, product="lower"):
        """The tones, the second-order frequencies and the third-order product beside the lower or the upper
        tone; "double" is twice the tone beside the product."""
        low, high = centre_hz - spacing_hz / 2, centre_hz + spacing_hz / 2
        near, far = {"lower": (low, high), "upper": (high, low)}[product]
        return {"low": low, "high": high, "difference": high - low, "double": 2 * near, "product": 2 * near - far}

    def two_tone(self, setting, centre_hz, spacing_hz=IIP3_SPACING_HZ, product="lower"):
        """The frequencies of a two-tone test and the network's solution at each."""
        frequencies = self.tone_frequencies(centre_hz, spacing_hz, product)
        return frequencies, {key: self.solved(setting, value)[1] for key, value in frequencies.items()}

    def iip3_dbm(self, setting, centre_hz, spacing_hz=IIP3_SPACING_HZ, nonlinear=None, tones=None, product="lower"):
        """Input-referred IIP3 from the nonlinear currents of a two-tone drive at centre_hz.

        The tones lie spacing_hz apart around the centre, and the third-order product beside the lower tone
        (2 f1 - f2) is taken, or with product "upper" the one beside the upper tone (2 f2 - f1). Every element
        in nonlinear (default Q1, Q3 and the two varactor banks) carries the second- and third-order terms of
        its current or charge, and its second-order products at the difference and the double frequency are
        fed back through the network before the third order is formed. tones takes the two_tone of the same
        setting, frequencies and product, for a caller that asks for several elements in turn.
        """
        junctions = self.nonlinear_devices(setting) if nonlinear is None else nonlinear
        source = self.design.request.source_ohm
        frequencies, solutions = tones or self.two_tone(setting, centre_hz, spacing_hz, product)
        near, far = {"lower": ("low", "high"), "upper": ("high", "low")}[product]

        def control(solution, junction, injections):
            positive, negative = junction.control
            return sum(current * (solution.between(positive, a, b) - solution.between(negative, a, b))
                       for a, b, current in injections)

        def injections(junction, current, frequency_hz):
            return junction.injections(current, frequency_hz)

        drive = [("package", "gnd", 1 / source)]
        first = {key: {junction.name: control(solutions[key], junction, drive) for junction in junctions}
                 for key in ("low", "high")}

        second = {}
        for key in ("difference", "double"):
            sources = []
            for junction in junctions:
                v_low, v_high = first["low"][junction.name], first["high"][junction.name]
                v_near = first[near][junction.name]
                amount = junction.a2 * (v_high * np.conj(v_low) if key == "difference" else 0.5 * v_near ** 2)
                sources += injections(junction, amount, frequencies[key])
            second[key] = {junction.name: control(solutions[key], junction, sources) for junction in junctions}

        sources = []
        for junction in junctions:
            v_near, v_far = first[near][junction.name], first[far][junction.name]
            # the difference term lies at f2 - f1, so the lower product takes its conjugate and the upper not
            difference = second["difference"][junction.name]
            if product == "lower":
                difference = np.conj(difference)
            third = (0.75 * junction.a3 * v_near ** 2 * np.conj(v_far)
                     + junction.a2 * (v_near * difference + second["double"][junction.name] * np.conj(v_far)))
            sources += injections(junction, third, frequencies["product"])
        output = sum(current * solutions["product"].between("rfout", a, b) for a, b, current in sources)
        fundamental = solutions[near].z("rfout", "package") / source
        # one volt of source amplitude in each tone, so the intercept lies at |fundamental / output| ** 0.5 volts
        amplitude = math.sqrt(abs(fundamental / output))
        return 10 * math.log10(amplitude ** 2 / (8 * source) / 1e-3)

    def band_figures(self, setting, points=BAND_POINTS):
        """Least S21 and greatest NF over the band, and the IIP3 at the centre."""
        frequencies = np.linspace(self.profile.low_ghz, self.profile.high_ghz, points) * 1e9
        centre_hz = self.profile.centre_ghz * 1e9
        self.prefetch(setting, [*frequencies, centre_hz, *self.tone_frequencies(centre_hz).values()])
        results = [self.figures(setting, frequency) for frequency in frequencies]
        junctions = self.nonlinear_devices(setting)
        tones = self.two_tone(setting, centre_hz)
        return {"s21_db": min(result["s21_db"] for result in results),
                "nf_db": max(result["nf_db"] for result in results),
                "iip3_dbm": self.iip3_dbm(setting, centre_hz, nonlinear=junctions, tones=tones),
                "iip3_stage_dbm": {junction.name: self.iip3_dbm(setting, centre_hz, nonlinear=[junction],
                                                                tones=tones)
                                   for junction in junctions},
                "s21_centre_db": self.figures(setting, centre_hz)["s21_db"]}

    def peak_ghz(self, setting, span=PEAK_SPAN_GHZ, points=PEAK_POINTS):
        """Frequency of the S21 peak, from a sweep and a parabola through the three points at its top."""
        frequencies = np.linspace(span[0], span[1], points) * 1e9
        self.prefetch(setting, frequencies)
        gains = np.array([self.s21_db(setting, frequency) for frequency in frequencies])
        index = int(np.argmax(gains))
        if index in (0, points - 1):
            raise ProfileError(f"the S21 peak of {self.profile.name} lies at the edge of {span[0]} to {span[1]} GHz")
        left, middle, right = gains[index - 1:index + 2]
        step = frequencies[1] - frequencies[0]
        offset = 0.5 * (left - right) / (left - 2 * middle + right)
        return float(frequencies[index] + offset * step) / 1e9


def sweep_span_ghz(low_ghz, high_ghz):
    """The sweep in which the S21 peak of every profile of a tuning range is found, by the model and by ngspice.

    It is PEAK_SPAN_GHZ where the range lies well inside it, else 0.8 times the range's low end to 1.2 times
    its high end.
    """
    clear = PEAK_SPAN_GHZ[0] <= (1 - PEAK_SPAN_CLEARANCE) * low_ghz
    clear = clear and (1 + PEAK_SPAN_CLEARANCE) * high_ghz <= PEAK_SPAN_GHZ[1]
    if clear:
        return PEAK_SPAN_GHZ
    return round(0.8 * low_ghz, 3), round(1.2 * high_ghz, 3)


def cascade_iip3(intercepts_dbm):
    """Input-referred IIP3 of devices whose intercepts are each referred to the same input."""
    values = list(intercepts_dbm)
    if not values:
        raise ProfileError("no intercept to combine")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProfileError(f"intercept {value!r} dBm is not a number")
    return -10 * math.log10(sum(10 ** (-value / 10) for value in values))


def margins(figures):
    """How far each estimate lies inside its limit, less the corner margin, in dB."""
    return {
        "s21_db": figures["s21_db"] - S21_MIN_DB - MARGINS["s21_db"],
        "nf_db": NF_MAX_DB - MARGINS["nf_db"] - figures["nf_db"],
        "iip3_dbm": figures["iip3_dbm"] - IIP3_MIN_DBM - MARGINS["iip3_dbm"],
    }


@dataclass(frozen=True)
class SplitCandidate:
    """The two stage currents of one gain split and its estimates (the worst over the corners judged)."""

    stage_one_ma: float
    stage_two_ma: float
    figures: dict


@dataclass(frozen=True)
class ChosenSplit:
    candidate: SplitCandidate
    keeps_margins: bool


def choose_split(candidates):
    """The gain split from SplitCandidate entries.

    Among the candidates whose S21, NF and IIP3 all keep their margins, the one with the least current in the
    two stages is taken, and of equal currents the one with the greatest least margin. If none keeps them, the
    one with the greatest least margin (to 0.01 dB) is taken, and of those the one that misses by the least in
    all. Returns the candidate and whether it keeps every margin.
    """
    candidates = list(candidates)
    if not candidates:
        raise ProfileError("no gain split to choose from")
    scored = []
    for candidate in candidates:
        stage_one_ma, stage_two_ma, figures = candidate.stage_one_ma, candidate.stage_two_ma, candidate.figures
        for value in (stage_one_ma, stage_two_ma, *(figures.get(key) for key in MARGINS)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ProfileError(f"gain split candidate {stage_one_ma}, {stage_two_ma} holds {value!r}")
        found = margins(figures).values()
        least = min(found)
        missed = sum(min(value, 0.0) for value in found)
        scored.append((least >= 0, stage_one_ma + stage_two_ma, least, missed, candidate))
    feasible = [entry for entry in scored if entry[0]]
    if feasible:
        best = min(feasible, key=lambda entry: (round(entry[1], 9), -entry[2]))
        return ChosenSplit(best[4], True)
    best = max(scored, key=lambda entry: (round(entry[2], 2), entry[3]))
    return ChosenSplit(best[4], False)


def check_stage_one_ratio(currents_ma, ratio=STAGE_ONE_RATIO):
    """Raise unless the stage-one currents of the profiles lie within ratio of each other."""
    currents = list(currents_ma)
    if not currents or any(isinstance(value, bool) or not isinstance(value, (int, float))
                           or not math.isfinite(value) or value <= 0 for value in currents):
        raise ProfileError(f"stage-one currents {currents!r} are not positive numbers")
    if max(currents) > ratio * min(currents):
        raise ProfileError(f"stage-one currents {min(currents):.4g} to {max(currents):.4g} mA lie more than "
                           f"{ratio} apart")
    return max(currents) / min(currents)


def stage_one_options(largest_ma, ratio=STAGE_ONE_SPAN, steps=STAGE_ONE_STEPS):
    return [round(value, 4) for value in np.linspace(largest_ma / ratio, largest_ma, steps)]


def stage_two_options(stage):
    count = int(round((stage.largest_ma - stage.smallest_ma) / STAGE_TWO_STEP_MA)) + 1
    return [round(stage.smallest_ma + k * STAGE_TWO_STEP_MA, 4) for k in range(count)]


def worst_figures(figures_by_corner):
    """The least S21, the greatest NF and the least IIP3 over corners, and the corner of the least margin."""
    if not figures_by_corner:
        raise ProfileError("no corner to judge a gain split at")
    worst = {"s21_db": min(figures["s21_db"] for figures in figures_by_corner.values()),
             "nf_db": max(figures["nf_db"] for figures in figures_by_corner.values()),
             "iip3_dbm": min(figures["iip3_dbm"] for figures in figures_by_corner.values())}
    worst["corner"] = min(figures_by_corner, key=lambda corner: min(margins(figures_by_corner[corner]).values()))
    return worst


def split(design, profile, cex_code, tank1_code, tank2_code, most_ma=None, corner_codes=None, offsets=None):
    """The gain split of one profile, judged by the worst of its estimates over corners.

    corner_codes gives the tank codes (tank1_code, tank2_code) at each corner to judge; without it only tt is
    judged at the given codes. offsets (dB, by figure) are added to every estimate, as the bench record corrects
    the model. most_ma caps the sum of the two stage currents, as the RF-rail budget allows it.
    """
    corner_codes = corner_codes or {"tt": (tank1_code, tank2_code)}
    offsets = offsets or {}
    models = {corner: Model(design, profile, corner) for corner in corner_codes}
    candidates = []
    for first in stage_one_options(design.request.stage_current_ma):
        for second in stage_two_options(design.stage):
            if most_ma is not None and first + second > most_ma:
                continue
            by_corner = {}
            for corner, (one, two) in corner_codes.items():
                figures = models[corner].band_figures(Setting(first, second, cex_code, one, two))
                by_corner[corner] = {key: figures[key] + offsets.get(key, 0.0) for key in MARGINS}
            candidates.append(SplitCandidate(first, second, worst_figures(by_corner)))
    if not candidates:
        raise ProfileError(f"profile {profile.name}: no gain split keeps the two stages within {most_ma:.3f} mA")
    return choose_split(candidates)


def predict(design, profile, setting):
    """The predicted figures of a profile at tt: Re(Zin) and S11 from the input equations, the rest from the model."""
    model = Model(design, profile)
    band = model.band
    q1 = hbt.operating(input_stage.Q1, setting.stage_one_ma, "tt", design.table)
    match = cex_bank.match_of(design.first, design.bank.loads(setting.cex_code)[0], design.bank.lg_nh)
    extra = design.bank.extra_ff(setting.cex_code)

    def reflection(frequency_ghz):
        impedance = input_stage.package_impedance(q1, match, frequency_ghz * 1e9, band, "tt", extra)
        return round(float(equations.reflection_db(impedance, design.request.source_ohm)), 3)

    centre = input_stage.package_impedance(q1, match, profile.centre_ghz * 1e9, band, "tt", extra)
    figures = model.band_figures(setting)
    return {
        "rezin_ohm": round(centre.real, 3),
        "f0_ghz": round(model.peak_ghz(setting, span=sweep_span_ghz(*tank_model.tuning_range(design.request))), 4),
        "s21_db": round(figures["s21_db"], 3),
        "nf_db": round(figures["nf_db"], 3),
        "iip3_dbm": round(figures["iip3_dbm"], 3),
        "s11_db_low_edge": reflection(profile.low_ghz),
        "s11_db_high_edge": reflection(profile.high_ghz),
        "s21_centre_db": round(figures["s21_centre_db"], 3),
        "rezin_network_ohm": round(model.input_impedance(setting, profile.centre_ghz * 1e9).real, 3),
        "iip3_stage_one_dbm": round(figures["iip3_stage_dbm"]["q1"], 3),
        "iip3_stage_two_dbm": round(figures["iip3_stage_dbm"]["q3"], 3),
    }


def external_load(design, node, setting, frequency_hz):
    """Capacitance (pF) and parallel resistance (ohm) that the rest of the lna puts on a tank node at tt."""
    stripped = Design(design.request, design.first, design.stage, design.bank, None, None, None, design.table)
    model = Model(stripped, design.request.profiles[0])
    solution = model.network(setting, frequency_hz).solve()
    admittance = 1 / solution.z(node, node)
    resistance = 1 / admittance.real if admittance.real > 0 else math.inf
    return admittance.imag / (2 * math.pi * frequency_hz) * 1e12, resistance

"""The switched base-emitter capacitor of stage one in lna: a fixed cap_cmim and a 2-bit bank of switched units.

Bit k switches 2**k equal units, each a cap_cmim from b1 to its own lower plate and an sg13_lv_nmos from that
plate to e1. The plate is held at 0 V by an rppd to gnd, so that an off switch sees no more than the code
level on its gate. Run ``python3 -m cestune.sizing.cex_bank [run folder]`` to measure the switch figures below
with the kit's models.
"""

import dataclasses
import functools
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from cestune import corners
from cestune.sizing import characterise, equations, hbt, input_stage, passives

BITS = 2
UNITS = 2 ** BITS - 1

SWITCH_W_UM = 40.0
SWITCH_L_UM = 0.13
SWITCH_FINGERS = 8
# python3 -m cestune.sizing.cex_bank at mos_tt, 27 C, gate at 1.2 V when on and 0 V when off, 2.165 GHz:
# on resistance 15.5 ohm, the shorted drain and source 87.7 fF to gnd when on; when off, the drain with the
# plate's bias rppd 28.0 fF and the source 27.9 fF to gnd
SWITCH_ON_OHM = 15.5
SWITCH_ON_FF = 87.7
SWITCH_OFF_DRAIN_FF = 28.0
SWITCH_OFF_SOURCE_FF = 27.9

BIAS_OHM = 20000.0
CODES = tuple(range(2 ** BITS))

# wiring capacitance of b1 and e1 in lna; lna is drawn in a later issue, so its schematic has none of what
# the extraction of lna_input found, and the equations take that out again
WIRING_FF = (0.0, 0.0)

# the Lg sweep for a band centred on LG_CENTRE_GHZ; it scales with the inverse square of the centre
LG_RANGE_NH = (4.0, 12.0)
LG_COARSE_STEP_NH = 0.5
LG_STEP_NH = 0.1
LG_CENTRE_GHZ = 2.165
SMALLEST_UNIT_PF = 0.02


@dataclass(frozen=True)
class Bank:
    fixed: dict
    unit: dict
    bias: dict
    lg_nh: float

    def units_on(self, code):
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise ValueError(f"cex_code {code!r} is not a whole number from 0 to {CODES[-1]}")
        return code

    def loads(self, code):
        """Capacitances in pF: b1 to e1, b1 to gnd and e1 to gnd at one code."""
        on = self.units_on(code)
        unit = self.unit["c_pf"]
        drain = SWITCH_OFF_DRAIN_FF * 1e-3
        between = self.fixed["c_pf"] + on * unit
        base = (UNITS - on) * unit * drain / (unit + drain)
        emitter = on * SWITCH_ON_FF * 1e-3 + (UNITS - on) * SWITCH_OFF_SOURCE_FF * 1e-3
        return between, base, emitter

    def capacitance_pf(self, code):
        """What b1 sees with e1 and gnd both at AC ground, the fixed part included."""
        between, base, _ = self.loads(code)
        return between + base

    def extra_ff(self, code):
        """Capacitance (fF) of b1 and e1 to ground that the input equations add to the wiring of lna_input."""
        _, base, emitter = self.loads(code)
        return (base * 1e3 + WIRING_FF[0] - input_stage.WIRING_BASE_FF,
                emitter * 1e3 + WIRING_FF[1] - input_stage.WIRING_EMITTER_FF)

    def switched_pf(self, code):
        """The same without the fixed part, as an .ac run of the cex_bank subcircuit alone measures it."""
        return self.capacitance_pf(code) - self.fixed["c_pf"]


def band_request(request, profile):
    return dataclasses.replace(request, low_ghz=profile.low_ghz, high_ghz=profile.high_ghz)


def match_of(first, cex_pf, lg_nh):
    spiral = input_stage.Spiral(first["ls"]["w_um"], first["ls"]["s_um"], first["ls"]["turns"])
    return input_stage.Match(spiral, first["ls"]["d_um"], cex_pf, first["cin"]["c_pf"], lg_nh)


class Devices:
    """Operating points of Q1 at the four corners for each stage-one current, computed once."""

    def __init__(self, table):
        self.table = table
        self.cache = {}

    def __call__(self, current_ma):
        key = round(current_ma, 6)
        if key not in self.cache:
            self.cache[key] = {corner: hbt.operating(input_stage.Q1, current_ma, corner, self.table)
                               for corner in corners.names()}
        return self.cache[key]


def needed_cex_pf(device, first, lg_nh, request, extra_ff=(0.0, 0.0)):
    """Cex between b1 and e1 that puts the input resonance at the band centre at tt, or None."""
    centre = request.centre_ghz * 1e9

    def reactance(cex_pf):
        impedance = input_stage.package_impedance(device, match_of(first, cex_pf, lg_nh), centre, request,
                                                  extra_ff=extra_ff)
        return impedance.imag

    low, high = 0.05, 3.0
    if reactance(low) * reactance(high) > 0:
        return None
    return brentq(reactance, low, high, xtol=1e-5)


@functools.lru_cache(maxsize=256)
def spiral_resistances(w_um, s_um, turns, d_um, low_ghz, high_ghz, points, corner):
    """Series resistance of Ls over the band at the corner; it depends on neither Lg nor the code."""
    spiral = input_stage.Spiral(w_um, s_um, turns)
    passive = passives.at_corner(corner)
    frequencies = np.linspace(low_ghz, high_ghz, points) * 1e9
    resistances = np.array([spiral.resistance_ohm(d_um, frequency, passive.metal, passive.temperature_c)
                            for frequency in frequencies])
    resistances.flags.writeable = False
    return resistances


PARAMETER_NAMES = ("gm", "gpi", "cpi", "cmu", "rb", "re", "cex", "ls", "rls", "cls", "rfeed", "cbase", "cin", "cpad",
                   "lg", "rlg")


def band_values(device, match, request, corner, points, extra_ff):
    """The equations' values over the band, with the loss of Ls at every frequency."""
    frequencies = np.linspace(request.low_ghz, request.high_ghz, points) * 1e9
    values = input_stage.parameters(device, match, frequencies[0], request, corner, extra_ff)
    spiral = match.spiral
    values["rls"] = spiral_resistances(spiral.w_um, spiral.s_um, spiral.turns, match.d_um, request.low_ghz,
                                       request.high_ghz, points, corner)
    return frequencies, values


def band_reflection(device, match, request, corner, points, extra_ff):
    """S11 in dB over the band, as input_stage.band_reflection gives it, in one call of the equations."""
    frequencies, values = band_values(device, match, request, corner, points, extra_ff)
    impedance = equations.numeric("package")(2j * np.pi * frequencies, *(values[name] for name in PARAMETER_NAMES))
    return frequencies, equations.reflection_db(impedance, request.source_ohm)


def edge_reflections(devices, first, bank, request, codes=CODES, points=16):
    """worst_edge_reflection of every code, from one call of the equations over all codes and corners.

    The equations work element by element, and a value that is the same over the band gives the same
    bits whether it comes as a number or as a row of it, so the stacked call reproduces band_reflection.
    """
    frequencies = np.linspace(request.low_ghz, request.high_ghz, points) * 1e9
    items = [(code, corner, device) for code in codes for corner, device in devices.items()]
    found = [band_values(device, match_of(first, bank.loads(code)[0], bank.lg_nh), request, corner, points,
                         bank.extra_ff(code))[1] for code, corner, device in items]
    columns = [np.concatenate([values["rls"] for values in found]) if name == "rls"
               else np.repeat(np.array([values[name] for values in found], dtype=float), points)
               for name in PARAMETER_NAMES]
    impedance = equations.numeric("package")(np.tile(2j * np.pi * frequencies, len(items)), *columns)
    reflections = equations.reflection_db(impedance, request.source_ohm).reshape(len(items), points)

    found = {}
    for (code, corner, _), values in zip(items, reflections):
        value, frequency = equations.worst_of_band(frequencies, values)
        worst = found.get(code)
        if worst is None or value > worst[0]:
            found[code] = (value, corner, frequency)
    return [found[code] for code in codes]


def worst_edge_reflection(devices, first, bank, code, request, points=16):
    """Worst S11 in dB over the band and the four corners, with the corner where it occurs."""
    return edge_reflections(devices, first, bank, request, (code,), points)[0]


def build(fixed_pf, unit_pf, lg_nh):
    unit = passives.cmim(max(unit_pf, SMALLEST_UNIT_PF))
    return Bank(fixed=passives.cmim(fixed_pf), unit=unit,
                bias=passives.rppd(BIAS_OHM, input_stage.RPPD_FEED_WIDTH_UM), lg_nh=round(lg_nh, 4))


def span(devices_by_profile, first, lg_nh, requests):
    """Fixed part and unit so that code 0 centres the highest band and code 3 the lowest, with their loads."""
    needed = []
    for index, request in enumerate(requests):
        device = devices_by_profile[index]["tt"]
        # the loads of the switches depend on the code, so the resonance is solved at both ends of the bank
        all_off = needed_cex_pf(device, first, lg_nh, request,
                                extra_ff=(WIRING_FF[0] - input_stage.WIRING_BASE_FF,
                                          UNITS * SWITCH_OFF_SOURCE_FF + WIRING_FF[1] - input_stage.WIRING_EMITTER_FF))
        if all_off is None:
            return None
        needed.append(all_off)
    lowest, highest = min(needed), max(needed)
    unit_pf = (highest - lowest) / UNITS
    fixed_pf = lowest
    if fixed_pf <= 0.05:
        return None
    return fixed_pf, unit_pf


def choose_codes(devices_by_profile, first, bank, requests):
    """Each profile's code from its worst S11 over the band edges and the corners, and that worst value."""
    chosen = []
    for index, request in enumerate(requests):
        reflections = edge_reflections(devices_by_profile[index], first, bank, request)
        best = min((worst[0], code, worst) for code, worst in zip(CODES, reflections))
        chosen.append({"code": best[1], "worst_s11_db": best[2][0], "worst_corner": best[2][1],
                       "worst_ghz": best[2][2] / 1e9})
    return chosen


def design(request, first, profiles, stage_one_ma, table=None):
    """Fixed Cex, bank unit and one off-chip Lg for all profiles, with each profile's code.

    first is the "input" sizing (Ls, Cin), profiles the request's profiles and stage_one_ma their stage-one
    currents. Lg is taken from a grid so that the worst S11 over every profile, band edge and corner is
    least.
    """
    table = hbt.read_table() if table is None else table
    if len(stage_one_ma) != len(profiles) or not profiles:
        raise input_stage.SizingError("the Cex bank needs one stage-one current for every profile")
    operating = Devices(table)
    devices_by_profile = [operating(current) for current in stage_one_ma]
    requests = [band_request(request, profile) for profile in profiles]

    def trial(lg_nh):
        spanned = span(devices_by_profile, first, lg_nh, requests)
        if spanned is None:
            return None
        bank = build(*spanned, lg_nh)
        codes = choose_codes(devices_by_profile, first, bank, requests)
        return max(choice["worst_s11_db"] for choice in codes), bank, codes

    # a coarse sweep, then a fine one around its best
    scale = (LG_CENTRE_GHZ / request.centre_ghz) ** 2
    low, high = LG_RANGE_NH[0] * scale, LG_RANGE_NH[1] * scale
    best = None
    for grid in ("coarse", "fine"):
        if grid == "coarse":
            values = np.arange(low, high + 1e-9 * scale, LG_COARSE_STEP_NH * scale)
        elif best is None:
            break
        else:
            centre = best[1].lg_nh
            values = centre + np.arange(-LG_COARSE_STEP_NH * scale, (LG_COARSE_STEP_NH + 1e-9) * scale, LG_STEP_NH * scale)
        for lg_nh in values:
            if not low - 1e-9 * scale <= lg_nh <= high + 1e-9 * scale:
                continue
            found = trial(round(float(lg_nh), 4))
            if found is not None and (best is None or found[0] < best[0]):
                best = found
    if best is None:
        raise input_stage.SizingError("no off-chip Lg in range gives an input resonance in every profile's band")
    return best[1], best[2]


def summary(bank):
    """The "cex_bank" key of sizing.json."""
    return {
        "bits": BITS,
        "fixed": bank.fixed,
        "unit": bank.unit,
        "units_per_bit": [2 ** bit for bit in range(BITS)],
        "switch": {"w_um": SWITCH_W_UM, "l_um": SWITCH_L_UM, "ng": SWITCH_FINGERS, "on_ohm": SWITCH_ON_OHM,
                   "on_ff": SWITCH_ON_FF, "off_drain_ff": SWITCH_OFF_DRAIN_FF,
                   "off_source_ff": SWITCH_OFF_SOURCE_FF},
        "bias": bank.bias,
        "lg_nh": bank.lg_nh,
        "c_pf_per_code": [round(bank.capacitance_pf(code), 5) for code in CODES],
        "switched_pf_per_code": [round(bank.switched_pf(code), 5) for code in CODES],
        "cex_pf_per_code": [round(bank.loads(code)[0], 5) for code in CODES],
        "base_pf_per_code": [round(bank.loads(code)[1], 5) for code in CODES],
        "emitter_pf_per_code": [round(bank.loads(code)[2], 5) for code in CODES],
    }


# measurement of the switch and of a rendered bank with the kit's models

def switch_deck():
    size = f"w={SWITCH_W_UM:g}u l={SWITCH_L_UM:g}u ng={SWITCH_FINGERS}"
    bias = passives.rppd(BIAS_OHM, input_stage.RPPD_FEED_WIDTH_UM)
    frequency = hbt.FREQUENCY_HZ
    typical = corners.typical()
    lines = [
        "sg13_lv_nmos switch of the Cex bank",
        *(f".lib {library} {section}" for library, section in map(typical.library, ("mos", "res"))),
        f".temp {typical.temp:g}",
        "von gon 0 1.2",
        "vdon don 0 dc 0 ac 1",
        f"xon don gon 0 0 sg13_lv_nmos {size}",
        "vshort short 0 dc 0 ac 1",
        f"xshort short gon short 0 sg13_lv_nmos {size}",
        "voff goff 0 0",
        "vdoff doff 0 dc 0 ac 1",
        "vsoff soff 0 0",
        f"xdrain doff goff soff 0 sg13_lv_nmos {size}",
        f"xbias doff 0 0 rppd w={bias['w_um']}u l={bias['l_um']}u b=0 ps=0.18u",
        "vdside dside 0 0",
        "vsside sside 0 dc 0 ac 1",
        f"xsource dside goff sside 0 sg13_lv_nmos {size}",
        ".control",
        "op",
        f"ac lin 1 {frequency} {frequency}",
        "let on_ohm = real(-1 / i(vdon))",
        f"let on_ff = -imag(i(vshort)) / (2 * pi * {frequency}) * 1e15",
        f"let off_drain_ff = -imag(i(vdoff)) / (2 * pi * {frequency}) * 1e15",
        f"let off_source_ff = -imag(i(vsside)) / (2 * pi * {frequency}) * 1e15",
        "print on_ohm on_ff off_drain_ff off_source_ff",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_switch(folder):
    folder = pathlib.Path(folder)
    characterise.prepare(folder)
    found = characterise.values(characterise.run_deck(folder, "switch", switch_deck()))
    names = ("on_ohm", "on_ff", "off_drain_ff", "off_source_ff")
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(argv[0] if argv else "build/scratch_stages/switch")
    for name, value in measure_switch(folder).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

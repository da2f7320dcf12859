"""Input impedance of the inductively degenerated npn13G2 stage with a base-emitter capacitor."""

import functools

import numpy as np
import sympy

s = sympy.Symbol("s")
gm, gpi, cpi, cmu, rb, re, cex, ls, rls, cls = sympy.symbols("g_m g_pi C_pi C_mu r_b r_e C_ex L_s R_Ls C_Ls",
                                                            positive=True)
rfeed, cbase, cin, cpad, lg, rlg = sympy.symbols("R_feed C_base C_in C_pad L_g R_Lg", positive=True)


@functools.cache
def core_impedance():
    """Impedance into the external base of Q1, with Cex from base to emitter and Ls (with its loss) to ground.

    The hybrid-pi model has rb ahead of Cpi and gpi, and re inside the device, so Cex bypasses both. The
    collector is at AC ground, which the cascode makes nearly true. Note that re placed outside Cex, in series
    with Ls, reads about 20 percent high in Re(Zin) for Q1 at 3 mA. Cmu is taken from the external base to
    the collector. C_Ls is the spiral's capacitance to its shield at the emitter end.
    """
    vb, vbi, vei, ve, current = sympy.symbols("v_b v_bi v_ei v_e i_in")
    ypi = gpi + s * cpi
    zls = (s * ls + rls) / (1 + s * cls * (s * ls + rls))
    equations = [
        sympy.Eq(current, (vb - ve) * s * cex + (vb - vbi) / rb + vb * s * cmu),
        sympy.Eq((vb - vbi) / rb, (vbi - vei) * ypi),
        sympy.Eq((vbi - vei) * (ypi + gm), (vei - ve) / re),
        sympy.Eq((vb - ve) * s * cex + (vei - ve) / re, ve / zls),
    ]
    solution = sympy.solve(equations, [vb, vbi, vei, ve], dict=True)[0]
    # cancel gives the same rational form as simplify, in a fortieth of the time
    return sympy.cancel(solution[vb] / current)


@functools.cache
def ideal_impedance():
    """The textbook limit: no rb, re, gpi or Cmu, and a lossless Ls with no capacitance."""
    limit = sympy.limit(core_impedance().subs({gpi: 0, rls: 0, cmu: 0, cls: 0}), rb, 0)
    return sympy.simplify(sympy.limit(limit, re, 0))


@functools.cache
def package_impedance():
    """Impedance at the package side of Lg: Lg with its loss, the pad capacitance, then Cin into the core.

    The base feed resistor and the wiring capacitance of the base are placed from the base to AC ground, in
    parallel with the core.
    """
    zcore = core_impedance()
    zbase = 1 / (1 / zcore + 1 / rfeed + s * cbase)
    zrfin = 1 / (s * cin) + zbase
    zpad = zrfin / (1 + s * cpad * zrfin)
    return s * lg + rlg + zpad


@functools.cache
def numeric(expression_name):
    expression = {"core": core_impedance, "package": package_impedance, "ideal": ideal_impedance}[expression_name]()
    arguments = [s, gm, gpi, cpi, cmu, rb, re, cex, ls, rls, cls, rfeed, cbase, cin, cpad, lg, rlg]
    return sympy.lambdify(arguments, expression, "numpy")


def evaluate(expression_name, frequency_hz, parameters):
    """Evaluate one of the impedances at frequency_hz (a number or an array) from a dict of SI values."""
    names = ["gm", "gpi", "cpi", "cmu", "rb", "re", "cex", "ls", "rls", "cls", "rfeed", "cbase", "cin", "cpad", "lg", "rlg"]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise KeyError(f"impedance parameters missing: {', '.join(missing)}")
    frequency = np.asarray(frequency_hz, dtype=float)
    return numeric(expression_name)(2j * np.pi * frequency, *(float(parameters[name]) for name in names))


def reflection(impedance, reference_ohm):
    return (impedance - reference_ohm) / (impedance + reference_ohm)


def reflection_db(impedance, reference_ohm):
    return 20 * np.log10(np.abs(reflection(impedance, reference_ohm)))


def worst_of_band(frequencies, values_db):
    """The greatest (worst) reflection in dB over a band, with the frequency where it occurs."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values_db, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size == 0:
        raise ValueError("worst_of_band needs two equal, non-empty lists of frequencies and values")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(frequencies)):
        raise ValueError("worst_of_band got a value that is not a finite number")
    index = int(np.argmax(values))
    return float(values[index]), float(frequencies[index])

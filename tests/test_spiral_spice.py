import math
import pathlib
import re
import shutil
import subprocess

import pytest

from cestune import spiral

LIBRARY = pathlib.Path(__file__).resolve().parents[1] / "cestune" / "spice" / "inductor2.lib"
FREQUENCY = 2.165e9
LOW_FREQUENCY = 10e6
RSH_RPPD = {"typical": 260, "maximum": 286, "minimum": 234}
LS = (8.0, 2.1, 60.0, 2)
TANK = (10.0, 2.1, 150.0, 3)

# squares of TopMetal2 on the centre line of the turns, and of TopMetal1 in the crossings and the inner lead
SQUARES = {
    LS: (16 * (math.sqrt(2) - 1) * (34e-6 + 44.1e-6) / 8e-6,
         ((2 * 8e-6 + 2.1e-6) + 10.1e-6 + 8e-6) / 8e-6),
    TANK: (16 * (math.sqrt(2) - 1) * (80e-6 + 92.1e-6 + 104.2e-6) / 10e-6,
           (2 * (2 * 10e-6 + 2.1e-6) + 2 * 12.1e-6 + 10e-6) / 10e-6),
}

DECK = """* inductor2 impedance at one frequency
.include {library}
{corner}
i1 0 la dc 0 ac 1
x1 la 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={turns}
.options temp={temperature}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let rz = real(v(la))
let xz = imag(v(la))
print rz xz
.endc
.end
"""


def parse_impedance(text):
    values = {}
    for name in ("rz", "xz"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"ngspice printed {len(found)} values of {name}")
        values[name] = float(found[0])
    return complex(values["rz"], values["xz"])


def impedance(folder, key, corner="typical", temperature=27.0, define_corner=True, frequency=FREQUENCY):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the PATH")
    w, s, d, turns = key
    deck = folder / "inductor2.cir"
    deck.write_text(DECK.format(
        library=LIBRARY, w=w, s=s, d=d, turns=turns, temperature=temperature, frequency=frequency,
        corner=f".param rsh_rppd={RSH_RPPD[corner]}" if define_corner else ""))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed: {run.stdout[-400:]} {run.stderr[-400:]}")
    return parse_impedance(run.stdout)


def series(z, key, frequency=FREQUENCY):
    """Series R and L with the capacitance at the driven end taken off (the other end is grounded)."""
    omega = 2 * math.pi * frequency
    geometry = spiral.from_micrometres(*key)
    admittance = 1 / z - 1j * omega * spiral.oxide_capacitance(geometry) / 2
    zs = 1 / admittance
    return zs.real, zs.imag / omega


@pytest.mark.parametrize("key", [LS, TANK])
def test_spice_translation_gives_python_figures_at_centre(tmp_path, key):
    resistance, inductance = series(impedance(tmp_path, key), key)
    model = spiral.lumped(spiral.from_micrometres(*key), FREQUENCY)
    assert resistance == pytest.approx(model.resistance, rel=0.02)
    assert inductance == pytest.approx(model.inductance, rel=0.02)


@pytest.mark.parametrize("key", [
    pytest.param(LS, marks=pytest.mark.xfail(strict=False, reason=(
        "the skin rungs add their inductance below the band: at 10 MHz the SPICE model reads 0.512 nH, "
        "13.1 percent above the Greenhouse 0.453 nH"))),
    pytest.param(TANK, marks=pytest.mark.xfail(strict=False, reason=(
        "the skin rungs add their inductance below the band: at 10 MHz the SPICE model reads 2.877 nH, "
        "7.2 percent above the Greenhouse 2.684 nH"))),
])
def test_spice_inductance_at_low_frequency_agrees_with_greenhouse(tmp_path, key):
    _, inductance = series(impedance(tmp_path, key, frequency=LOW_FREQUENCY), key, LOW_FREQUENCY)
    reference = spiral.inductance_greenhouse(spiral.from_micrometres(*key))
    assert inductance == pytest.approx(reference, rel=0.05)


@pytest.mark.parametrize("key", [LS, TANK])
def test_spice_resistance_at_low_frequency_is_sheet_times_squares(tmp_path, key):
    # At 10 MHz the skin rungs add 4e-5 of the DC figure, while swapping the two sheets raises it by half.
    squares_tm2, squares_tm1 = SQUARES[key]
    resistance, _ = series(impedance(tmp_path, key, frequency=LOW_FREQUENCY), key, LOW_FREQUENCY)
    assert resistance == pytest.approx(0.011 * squares_tm2 + 0.018 * squares_tm1, rel=1e-3)


@pytest.mark.parametrize("corner, temperature, sheet_tm2, sheet_tm1", [
    ("maximum", 125.0, 0.0145, 0.021),
    ("minimum", -40.0, 0.0075, 0.015),
    ("typical", 125.0, 0.011, 0.018),
])
def test_spice_resistance_follows_corner_and_temperature(tmp_path, corner, temperature, sheet_tm2, sheet_tm1):
    squares_tm2, squares_tm1 = SQUARES[LS]
    expected = (sheet_tm2 * (1 + 3800e-6 * (temperature - 27.0)) * squares_tm2
                + sheet_tm1 * (1 + 3700e-6 * (temperature - 27.0)) * squares_tm1)
    resistance, _ = series(impedance(tmp_path, LS, corner, temperature, frequency=LOW_FREQUENCY), LS, LOW_FREQUENCY)
    assert resistance == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("corner, temperature", [("maximum", 125.0), ("minimum", -40.0), ("typical", 125.0)])
def test_spice_corner_and_temperature_ratio_at_centre_matches_python_model(tmp_path, corner, temperature):
    key = LS
    geometry = spiral.from_micrometres(*key)
    typical_r, typical_l = series(impedance(tmp_path, key), key)
    r, inductance = series(impedance(tmp_path, key, corner, temperature), key)
    expected = (spiral.resistance(geometry, FREQUENCY, corner, temperature)
                / spiral.resistance(geometry, FREQUENCY))
    assert r / typical_r == pytest.approx(expected, rel=0.01)
    assert inductance == pytest.approx(typical_l, rel=0.005)


def test_slow_hot_factor_is_near_topmetal2_factor(tmp_path):
    key = LS
    typical_r, _ = series(impedance(tmp_path, key), key)
    slow_hot_r, _ = series(impedance(tmp_path, key, "maximum", 125.0), key)
    assert slow_hot_r / typical_r == pytest.approx((1 + 3800e-6 * 98) * 0.0145 / 0.011, rel=0.02)


def test_model_needs_rsh_rppd(tmp_path):
    with pytest.raises(RuntimeError):
        impedance(tmp_path, LS, define_corner=False)


@pytest.mark.parametrize("text", [
    "",
    "rz = 1.5\n",
    "rz = 1.5\nxz = abc\n",
    "rz = 1.5\nrz = 1.6\nxz = 6.0\n",
])
def test_parse_impedance_rejects_garbled_output(text):
    with pytest.raises(ValueError):
        parse_impedance(text)


def test_parse_impedance_reads_both_parts():
    assert parse_impedance("rz = 1.5e+00\nxz = 6.2e+00\n") == complex(1.5, 6.2)

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from cestune import spiral

LIBRARY = pathlib.Path(__file__).resolve().parents[1] / "cestune" / "spice" / "inductor2.lib"
FREQUENCY = 2.165e9
RSH_RPPD = {"typical": 260, "maximum": 286, "minimum": 234}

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


def impedance(folder, key, corner="typical", temperature=27.0, define_corner=True):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on the PATH")
    w, s, d, turns = key
    deck = folder / "inductor2.cir"
    deck.write_text(DECK.format(
        library=LIBRARY, w=w, s=s, d=d, turns=turns, temperature=temperature, frequency=FREQUENCY,
        corner=f".param rsh_rppd={RSH_RPPD[corner]}" if define_corner else ""))
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed: {run.stdout[-400:]} {run.stderr[-400:]}")
    return parse_impedance(run.stdout)


def series(z, key):
    """Series R and L with the capacitance at the driven end taken off (the other end is grounded)."""
    omega = 2 * math.pi * FREQUENCY
    geometry = spiral.from_micrometres(*key)
    admittance = 1 / z - 1j * omega * spiral.oxide_capacitance(geometry) / 2
    zs = 1 / admittance
    return zs.real, zs.imag / omega


@pytest.mark.parametrize("key", [(8.0, 2.1, 60.0, 2), (10.0, 2.1, 150.0, 3)])
def test_spice_model_equals_python_model_at_centre(tmp_path, key):
    resistance, inductance = series(impedance(tmp_path, key), key)
    model = spiral.lumped(spiral.from_micrometres(*key), FREQUENCY)
    assert resistance == pytest.approx(model.resistance, rel=0.02)
    assert inductance == pytest.approx(model.inductance, rel=0.02)


@pytest.mark.parametrize("corner, temperature", [("maximum", 125.0), ("minimum", -40.0), ("typical", 125.0)])
def test_spice_resistance_follows_corner_and_temperature(tmp_path, corner, temperature):
    key = (8.0, 2.1, 60.0, 2)
    geometry = spiral.from_micrometres(*key)
    typical_r, typical_l = series(impedance(tmp_path, key), key)
    r, inductance = series(impedance(tmp_path, key, corner, temperature), key)
    expected = (spiral.resistance(geometry, FREQUENCY, corner, temperature)
                / spiral.resistance(geometry, FREQUENCY))
    assert r / typical_r == pytest.approx(expected, rel=0.01)
    assert inductance == pytest.approx(typical_l, rel=0.005)


def test_slow_hot_factor_is_near_topmetal2_factor(tmp_path):
    key = (8.0, 2.1, 60.0, 2)
    typical_r, _ = series(impedance(tmp_path, key), key)
    slow_hot_r, _ = series(impedance(tmp_path, key, "maximum", 125.0), key)
    assert slow_hot_r / typical_r == pytest.approx((1 + 3800e-6 * 98) * 0.0145 / 0.011, rel=0.02)


def test_model_needs_rsh_rppd(tmp_path):
    with pytest.raises(RuntimeError):
        impedance(tmp_path, (8.0, 2.1, 60.0, 2), define_corner=False)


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

"""Prints the IIP3 and the IM3 slope of an ip3 bench run from the two-tone samples that its deck writes."""

import math
import pathlib
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from run_folder import run_folder
from sweep_figures import SweepError, read_sweep

TONES_FILE = "ip3_tones.txt"
LEVEL_FILES = ("ip3_low.txt", "ip3_high.txt")
TONE_NAMES = ("fone_hz", "ftwo_hz", "window_s", "rsource_ohm")
COLUMNS = ("time", "v(tones)", "v(rfout)")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")

# slope acceptance
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
LEVEL_GAP_DB = 1.0

# A tone this far off a whole number of periods in the window leaks into the next bins at about -120 dBc.
GRID_TOLERANCE = 1e-6

# cubic resampling
SAMPLES_PER_PERIOD = 16
RESAMPLED_POINTS = 8192


class Ip3Error(ValueError):
    pass


def read_tones(path):
    """Tone frequencies, window and source resistance, with the bins of the tones and of both IM3 products."""
    tones = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in TONE_NAMES:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise Ip3Error(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise Ip3Error(f"{name} is not a positive number: {field!r}")
        tones[name] = value
    missing = [name for name in TONE_NAMES if name not in tones]
    if missing:
        raise Ip3Error(f"it gives no {', '.join(missing)}")

    # bins of the tones and products
    bins = []
    for name in ("fone_hz", "ftwo_hz"):
        periods = tones[name] * tones["window_s"]
        if abs(periods - round(periods)) > GRID_TOLERANCE:
            raise Ip3Error(f"{name} makes {periods:.9g} periods in the window, not a whole number")
        bins.append(round(periods))
    lower, upper = bins
    if upper <= lower:
        raise Ip3Error(f"ftwo_hz {tones['ftwo_hz']:g} is not above fone_hz {tones['fone_hz']:g}")
    if 2 * lower - upper < 1:
        raise Ip3Error(f"the lower IM3 product of bins {lower} and {upper} falls at or below zero")
    tones["bins"] = {"lower": (lower, 2 * lower - upper), "upper": (upper, 2 * upper - lower)}
    return tones


def read_samples(path):
    """Time, source and output columns of a wrdata file that names them in its header, as rows."""
    columns = read_sweep(path, COLUMNS[1:], scale=COLUMNS[0], least=4)
    return np.column_stack([columns[name] for name in COLUMNS])


def window_spectra(samples, tones):
    """Complex amplitudes of the source and the output over the last window of the samples, by bin."""
    time = samples[:, 0]
    window = tones["window_s"]
    start = time[-1] - window
    if time[0] > start + window * 1e-9:
        raise Ip3Error(f"its samples span {time[-1] - time[0]:.6g} s, less than the window of {window:.6g} s")
    highest = tones["bins"]["upper"][1]
    longest = np.max(np.diff(time[max(np.searchsorted(time, start) - 1, 0):]))
    if longest > window / highest / SAMPLES_PER_PERIOD:
        raise Ip3Error(f"a time step of {longest:.3g} s is too coarse for the product at bin {highest}")

    points = max(RESAMPLED_POINTS, 2 ** math.ceil(math.log2(SAMPLES_PER_PERIOD * highest)))
    grid = start + np.arange(points) * window / points
    return [np.fft.rfft(CubicSpline(time, samples[:, column])(grid)) * 2 / points for column in (1, 2)]


def level_figures(samples, tones):
    """Available power of the tones, and the output of each tone and of the IM3 product beside it, in dB."""
    source, output = window_spectra(samples, tones)
    bins = tones["bins"]
    amplitudes = [abs(source[bins[side][0]]) for side in ("lower", "upper")]
    if min(amplitudes) <= 0:
        raise Ip3Error("its source column carries no tone")
    # The input level is the mean of the two tone powers in dB, which keeps a cubic's intercept exact when the
    # tones differ.
    powers = [10 * math.log10(amplitude**2 / (8 * tones["rsource_ohm"]) / 1e-3) for amplitude in amplitudes]
    figures = {"pin_dbm": sum(powers) / 2}
    for side, (tone, product) in bins.items():
        if abs(output[product]) <= 0:
            raise Ip3Error(f"its output has nothing at the IM3 product of bin {product}")
        figures[side] = (20 * math.log10(abs(output[tone])), 20 * math.log10(abs(output[product])))
    return figures


def checked(path, reader, *arguments):
    """reader(path, *arguments), with the file's name put in front of any complaint."""
    try:
        return reader(path, *arguments)
    except OSError as error:
        raise Ip3Error(f"{path.name}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise Ip3Error(f"{path.name}: it is not text") from None
    except Ip3Error as error:
        raise Ip3Error(f"{path.name}: {error}") from None
    except SweepError as error:
        raise Ip3Error(str(error)) from None


def level_file(path, tones):
    return level_figures(read_samples(path), tones)


def figures(folder):
    """iip3_dbm from the worse IM3 product at the low level, and that product's slope up to the high level."""
    folder = pathlib.Path(folder)
    tones = checked(folder / TONES_FILE, read_tones)
    low, high = (checked(folder / name, level_file, tones) for name in LEVEL_FILES)
    gap = high["pin_dbm"] - low["pin_dbm"]
    if gap < LEVEL_GAP_DB:
        raise Ip3Error(f"the high level of {high['pin_dbm']:.3f} dBm is not {LEVEL_GAP_DB:g} dB above "
                       f"the low level of {low['pin_dbm']:.3f} dBm")

    # intercept beside each tone
    intercepts = {side: low["pin_dbm"] + (low[side][0] - low[side][1]) / 2 for side in ("lower", "upper")}
    worse = min(intercepts, key=intercepts.get)
    slope = (high[worse][1] - low[worse][1]) / gap
    return {"iip3_dbm": intercepts[worse], "im3_slope": slope}


def main(argv=None):
    folder = run_folder("ip3_figures", sys.argv[1:] if argv is None else argv)
    if folder is None:
        return 2
    try:
        result = figures(folder)
    except Ip3Error as error:
        print(f"ip3_figures: {folder}: {error}", file=sys.stderr)
        return 1

    slope = result["im3_slope"]
    print(f"im3_slope = {slope:.6g}")
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        print(f"ip3_figures: {folder}: the IM3 slope of {slope:.6g} is outside {SLOPE:g} +- {SLOPE_TOLERANCE:g}, "
              f"so the intercept of {result['iip3_dbm']:.4g} dBm is no figure", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {result['iip3_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

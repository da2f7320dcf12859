"""Reader of the sweeps that the noise and stability benches write with wrdata, shared by their post scripts."""

import math
import pathlib
import sys

from run_folder import run_folder


class SweepError(ValueError):
    pass


def read_sweep(path, names, scale="frequency", least=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, the scale first, keyed by name."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SweepError(f"{path.name} was not written") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path.name} is empty")

    header, rows = lines[0], lines[1:]
    expected = [scale, *names]
    if header != expected:
        raise SweepError(f"{path.name} has the columns {' '.join(header)}, not {' '.join(expected)}")
    if len(rows) < least:
        raise SweepError(f"{path.name} holds {len(rows)} points, too few for a sweep")

    columns = {name: [] for name in expected}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(expected):
            raise SweepError(f"line {number} of {path.name} has {len(row)} fields, not {len(expected)}")
        for name, field in zip(expected, row):
            try:
                value = float(field)
            except ValueError:
                raise SweepError(f"{name} on line {number} of {path.name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise SweepError(f"{name} on line {number} of {path.name} is not finite: {field!r}")
            columns[name].append(value)

    steps = columns[scale]
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise SweepError(f"the {scale} column of {path.name} does not rise")
    return columns


def pick(columns, name, choose, span=None):
    """Value and frequency of the least (choose=min) or greatest (choose=max) point of a column.

    Only points inside span (ends included) count; of equal values the lowest frequency is taken.
    """
    points = list(zip(columns["frequency"], columns[name]))
    if span is not None:
        low, high = span[0] * (1 - 1e-6), span[1] * (1 + 1e-6)
        points = [(frequency, value) for frequency, value in points if low <= frequency <= high]
        if not points:
            raise SweepError(f"no point of {name} lies from {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    frequency, value = choose(points, key=lambda point: point[1])
    return value, frequency


def main(program, figures, argv=None):
    """Print the figures of the run folder given as the argument or in SIGNOFF_DIR, or one line of what is wrong."""
    folder = run_folder(program, sys.argv[1:] if argv is None else argv)
    if folder is None:
        return 2
    try:
        result = figures(folder)
    except SweepError as error:
        print(f"{program}: {folder}: {error}", file=sys.stderr)
        return 1
    # six digits keep a figure just past its limit apart from the limit itself (1.0499 is not printed as 1.05)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0

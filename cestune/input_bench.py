"""The input bench of lna_input at every corner of the table, on any netlist of the cell.

signoff simulates only an extraction that matches the schematic, so a layout fault that changes a device (a
shorted turn of Ls) never reaches its input_s11 row. This command runs the same bench on the project's own
extraction of such a layout and judges it against the row's limit.
"""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import tomllib

from cestune import corners
from cestune.sizing import characterise

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "input.sp"
CONFIGURATION = ROOT / "signoff" / "lna.toml"
INDUCTOR_LIBRARY = ROOT / "cestune" / "spice" / "inductor2.lib"
ROW = "input_s11"
FIGURES = ("s11_db", "rezin_ohm")


class BenchError(RuntimeError):
    pass


def row_limit(configuration=CONFIGURATION, row=ROW):
    """The max of the spec row in the sign-off configuration."""
    try:
        document = tomllib.loads(pathlib.Path(configuration).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{configuration}: cannot be read ({error})") from None
    entries = [entry for entry in document.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1:
        raise BenchError(f"{configuration}: {len(entries)} spec rows named {row}, expected one")
    limit = entries[0].get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise BenchError(f"{configuration}: the row {row} has no numeric max")
    return float(limit)


def deck(corner, netlist, root=ROOT, bench=BENCH):
    """The bench as one deck: its title, the corner, the spiral model and the netlist, then its own lines."""
    title, *body = pathlib.Path(bench).read_text().splitlines()
    lines = [title, *corner.header(), f".include {INDUCTOR_LIBRARY}", f".include {pathlib.Path(netlist).resolve()}",
             *body]
    return "\n".join(lines).replace("$ROOT", str(root)) + "\n"


def figures(output):
    """s11_db and rezin_ohm as ngspice printed them, as finite numbers.

    A measure and a print of the same figure both show it, with six and seven digits, so a name may appear
    more than once, but only with one value.
    """
    found = {}
    for name in FIGURES:
        fields = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if not fields:
            raise BenchError(f"the run printed no {name}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"{name} is not a number: {field!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite: {field!r}")
            values.append(value)
        if any(not math.isclose(value, values[0], rel_tol=1e-5, abs_tol=1e-9) for value in values):
            raise BenchError(f"{name} is printed with the values {', '.join(map(str, values))}")
        found[name] = values[0]
    return found


def run(folder, corner, netlist, root=ROOT, bench=BENCH):
    """Run the bench at one corner in its own folder and return its figures."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    folder = pathlib.Path(folder)
    try:
        characterise.prepare(folder)
        output = characterise.run_deck(folder, "input", deck(corner, netlist, root, bench))
    except RuntimeError as error:
        raise BenchError(f"{corner.name}: {error}") from None
    return figures(output)


def judge(values, limit):
    """Lines for every corner in the given order, the corners past the limit, and the worst corner."""
    if not values:
        raise BenchError("no corner was run")
    lines, failing = [], []
    for name, value in values.items():
        if value > limit:
            failing.append(name)
            lines.append(f"{ROW} at {name}: {value:.3f} dB, above the limit of {limit:g} dB")
        else:
            lines.append(f"{ROW} at {name}: {value:.3f} dB")
    worst = max(values, key=values.get)
    lines.append(f"worst: {worst}, {values[worst]:.3f} dB")
    return lines, failing, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cestune.input_bench",
                                     description="the input bench of lna_input at every corner of the table")
    parser.add_argument("netlist", type=pathlib.Path, help="netlist that defines lna_input")
    parser.add_argument("--folder", type=pathlib.Path, default=pathlib.Path("build/input_bench"),
                        help="run folder (default build/input_bench)")
    args = parser.parse_args(argv)

    try:
        limit = row_limit()
        values = {}
        for name, corner in corners.table().items():
            values[name] = run(args.folder / name, corner, args.netlist, ROOT)["s11_db"]
        lines, failing, _ = judge(values, limit)
    except (BenchError, corners.CornerError) as error:
        print(f"{ROW}: cannot check: {error}")
        print("fail")
        return 2
    print("\n".join(lines))
    print("fail" if failing else "pass")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())

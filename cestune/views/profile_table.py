"""The profile table: codes, currents and figures of each profile, as CSV and as a reStructuredText table.

Run as ``python3 -m cestune.views.profile_table [build]``; it reads build/sizing/sizing.json and, where the
refine step has run on that same sizing, build/sizing/refined.json, and writes build/views/profile_table.csv and
profile_table.rst.
"""

import argparse
import csv
import hashlib
import io
import json
import math
import pathlib
import sys

from cestune import files

GENERATOR = "cestune views (cestune/views/profile_table.py)"
# digits of the sizing's sha256 that the table shows
SHOWN_DIGITS = 12

# column, heading, where the value is found, decimals (None for a whole number or a name)
COLUMNS = (
    ("profile", "profile", ("index",), None),
    ("name", "name", ("sized", "name"), None),
    ("band_low_ghz", "band low (GHz)", ("sized", "band_ghz", 0), 4),
    ("band_high_ghz", "band high (GHz)", ("sized", "band_ghz", 1), 4),
    ("stage_one_ma", "stage one (mA)", ("sized", "stage_one_ma"), 3),
    ("stage_two_ma", "stage two (mA)", ("sized", "stage_two_ma"), 3),
    ("nf_code", "nf_code", ("sized", "nf_code"), None),
    ("gain_code", "gain_code", ("sized", "gain_code"), None),
    ("tank1_code", "tank1_code", ("sized", "tank1_code"), None),
    ("tank2_code", "tank2_code", ("sized", "tank2_code"), None),
    ("cex_code", "cex_code", ("sized", "cex_code"), None),
    ("predicted_rezin_ohm", "Re(Zin) (ohm)", ("sized", "predicted", "rezin_ohm"), 2),
    ("predicted_f0_ghz", "f0 (GHz)", ("sized", "predicted", "f0_ghz"), 4),
    ("predicted_s21_db", "S21 (dB)", ("sized", "predicted", "s21_db"), 2),
    ("predicted_nf_db", "NF (dB)", ("sized", "predicted", "nf_db"), 2),
    ("predicted_iip3_dbm", "IIP3 (dBm)", ("sized", "predicted", "iip3_dbm"), 2),
    ("predicted_s11_low_db", "S11 low edge (dB)", ("sized", "predicted", "s11_db_low_edge"), 2),
    ("predicted_s11_high_db", "S11 high edge (dB)", ("sized", "predicted", "s11_db_high_edge"), 2),
    ("refined_lg_nh", "Lg (nH)", ("refined_run", "lg_nh", "refined"), 3),
    ("refined_tank1_code", "tank1_code", ("refined", "refined_codes", "tank1_code"), None),
    ("refined_tank2_code", "tank2_code", ("refined", "refined_codes", "tank2_code"), None),
    ("refined_cex_code", "cex_code", ("refined", "refined_codes", "cex_code"), None),
    ("refined_rezin_ohm", "Re(Zin) (ohm)", ("refined", "simulated", "rezin_ohm"), 2),
    ("refined_f0_ghz", "S21 peak (GHz)", ("refined", "simulated", "f0_hz"), 4),
    ("refined_s21_db", "S21 (dB)", ("refined", "simulated", "s21_peak_db"), 2),
    ("refined_s11_low_db", "S11 low edge (dB)", ("refined", "simulated", "s11_low_db"), 2),
    ("refined_s11_high_db", "S11 high edge (dB)", ("refined", "simulated", "s11_high_db"), 2),
)
SETTINGS = ("profile", "name", "band_low_ghz", "band_high_ghz", "stage_one_ma", "stage_two_ma", "nf_code",
            "gain_code", "tank1_code", "tank2_code", "cex_code")
PREDICTED = ("profile", "predicted_rezin_ohm", "predicted_f0_ghz", "predicted_s21_db", "predicted_nf_db",
             "predicted_iip3_dbm", "predicted_s11_low_db", "predicted_s11_high_db")
REFINED = ("profile", "refined_lg_nh", "refined_tank1_code", "refined_tank2_code", "refined_cex_code", "refined_rezin_ohm",
           "refined_f0_ghz", "refined_s21_db", "refined_s11_low_db", "refined_s11_high_db")


class TableError(ValueError):
    pass


def read_json(path, required):
    path = pathlib.Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        if required:
            raise TableError(f"{path} does not exist") from None
        return None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON ({error})") from None


def lookup(sources, path, column):
    value = sources
    for key in path:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise TableError(f"column {column}: no {'.'.join(str(part) for part in path)}") from None
    return value


def formatted(value, decimals, column, scale=1.0):
    if decimals is None:
        if isinstance(value, str) and value:
            return value
        if isinstance(value, bool) or not isinstance(value, int):
            raise TableError(f"column {column}: {value!r} is not a whole number or a name")
        return str(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"column {column}: {value!r} is not a number")
    return f"{value * scale:.{decimals}f}"


def rows(sizing, refined=None):
    """One dict of formatted cells a profile, whose refined columns stay empty without a refine run."""
    if not isinstance(sizing, dict) or not isinstance(sizing.get("profiles"), list) or not sizing["profiles"]:
        raise TableError("the sizing has no profiles")
    entries = None
    if refined is not None:
        entries = refined.get("profiles") if isinstance(refined, dict) else None
        if not isinstance(entries, list) or len(entries) != len(sizing["profiles"]):
            raise TableError("the refine results do not hold one entry for each profile of the sizing")
    table = []
    for index, profile in enumerate(sizing["profiles"]):
        sources = {"index": index, "sized": profile, "refined": None if entries is None else entries[index],
                   "refined_run": refined}
        if entries is not None and entries[index].get("name") != profile.get("name"):
            raise TableError(f"profile {index} is {profile.get('name')!r} in the sizing and "
                             f"{entries[index].get('name')!r} in the refine results")
        row = {}
        for column, _, path, decimals in COLUMNS:
            if path[0].startswith("refined") and entries is None:
                row[column] = ""
                continue
            value = lookup(sources, path, column)
            if path[0].startswith("refined") and value is None:
                row[column] = ""
                continue
            row[column] = formatted(value, decimals, column, 1e-9 if column == "refined_f0_ghz" else 1.0)
        table.append(row)
    return table


def to_csv(table, sources):
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} from {' and '.join(sources)}; do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=[column for column, *_ in COLUMNS], lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    return buffer.getvalue()


def grid(table, columns):
    headings = {column: heading for column, heading, *_ in COLUMNS}
    lines = ["   * - " + "\n     - ".join(headings[column] for column in columns)]
    for row in table:
        lines.append("   * - " + "\n     - ".join(row[column] or "n/a" for column in columns))
    return "\n".join(lines)


def list_table(title, table, columns):
    return "\n".join([
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "",
        grid(table, columns),
        "",
    ])


def to_rst(table, sources, refined, sizing_sha256):
    parts = [
        f".. generated by {GENERATOR} from {' and '.join(sources)}; do not edit",
        "",
        "Profile table",
        "=============",
        "",
        "Each profile of the block is set by five codes. The stage currents follow from nf_code and gain_code "
        "through the two current DACs, the tank codes tune tank one and tank two, and cex_code selects the "
        "switched part of Cex. The codes below are those of the sizing at the typical corner. The sha256 of its "
        f"sizing.json begins with {sizing_sha256[:SHOWN_DIGITS]}.",
        "",
        list_table("Codes and stage currents of the sizing", table, SETTINGS),
        "The sizing predicts these figures at the typical corner from its equations. Re(Zin) is taken at the "
        "package side of Lg at the profile's centre, and f0 is the frequency of the S21 peak.",
        "",
        list_table("Figures predicted by the sizing", table, PREDICTED),
    ]
    if refined:
        parts += [
            "The refine step corrects Lg, the Cex codes and the tank codes from ngspice ac runs of the schematic "
            "at the typical corner. Lg is the one off-chip value that every profile shares. The figures below are "
            "those of the refine run of the same sizing.json.",
            "",
            list_table("Codes and figures after refinement", table, REFINED),
        ]
    else:
        parts += ["The refine step has not run, so the table holds no refined codes or figures.", ""]
    return "\n".join(parts)


def write(build):
    build = pathlib.Path(build)
    sizing_path = build / "sizing" / "sizing.json"
    refined_path = build / "sizing" / "refined.json"
    if not sizing_path.is_file():
        raise TableError(f"{sizing_path} does not exist; run cestune size first")
    sizing_sha256 = hashlib.sha256(sizing_path.read_bytes()).hexdigest()
    sizing = read_json(sizing_path, required=True)
    refined = read_json(refined_path, required=False)
    refined_sha256 = None
    if refined is not None:
        refined_sha256 = refined.get("sizing_sha256") if isinstance(refined, dict) else None
        if not isinstance(refined_sha256, str):
            raise TableError(f"{refined_path} records no sizing_sha256, so its sizing is unknown; run cestune "
                             f"refine again")
        if refined_sha256 != sizing_sha256:
            raise TableError(f"{refined_path} refined the sizing with sha256 {refined_sha256[:SHOWN_DIGITS]}, not "
                             f"{sizing_path} with {sizing_sha256[:SHOWN_DIGITS]}; run cestune refine again")
    table = rows(sizing, refined)
    sources = [f"build/sizing/sizing.json (sha256 {sizing_sha256[:SHOWN_DIGITS]})"]
    if refined is not None:
        sources.append(f"build/sizing/refined.json (refine of sha256 {refined_sha256[:SHOWN_DIGITS]})")
    folder = build / "views"
    csv_text = to_csv(table, sources)
    rst_text = to_rst(table, sources, refined is not None, sizing_sha256)
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / "profile_table.csv", csv_text)
    files.write_text(folder / "profile_table.rst", rst_text)
    return folder / "profile_table.csv", folder / "profile_table.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cestune.views.profile_table",
        description="Write views/profile_table.csv and views/profile_table.rst of a build folder from its "
                    "sizing/sizing.json and, where refine has run on that sizing, its sizing/refined.json.")
    parser.add_argument("build", nargs="?", default="build", help="build folder (default build)")
    args = parser.parse_args(argv)
    try:
        paths = write(args.build)
    except TableError as error:
        print(f"profile table: {error}", file=sys.stderr)
        return 2
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

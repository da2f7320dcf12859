"""The model's predictions beside the bench figures of a sign-off run, at every corner and profile."""

import argparse
import csv
import io
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from cestune import files
from cestune.views import bench_record, corrections, predictions

GENERATOR = "python3 -m cestune.views.comparison"
CAUSES = pathlib.Path(__file__).with_name("comparison_causes.toml")
COLUMNS = ("corner", "profile", "name", "part", "figure", "unit", "predicted", "uncorrected", "bench", "difference",
           "difference_unit", "tolerance", "verdict", "cause")


@dataclass(frozen=True)
class Figure:
    key: str
    label: str
    predicted: str
    row: str
    unit: str
    decimals: int
    tolerance: float = None
    relative: bool = False

    def bench_row(self, name):
        return self.row.format(name=name)

    @property
    def difference_unit(self):
        if self.relative:
            return "%"
        return "dB" if self.unit == "dBm" else self.unit

    @property
    def difference_decimals(self):
        return 2 if self.relative else self.decimals


JUDGED = (
    Figure("s21", "S21", "s21_db", "s21", "dB", 2, 1.0),
    Figure("nf", "NF", "nf_db", "nf", "dB", 2, 1.0),
    Figure("iip3", "IIP3", "iip3_dbm", "iip3", "dBm", 2, 1.5),
    Figure("peak", "peak", "peak_ghz", "peak_{name}", "GHz", 3, 1.0, relative=True),
    Figure("rf_current", "RF-rail current", "rf_current_ma", "rf_current", "mA", 3, 5.0, relative=True),
)
SHOWN = (
    Figure("s11", "S11", "s11_db", "s11", "dB", 2),
    Figure("vce_min", "VCE min", "vce_min_v", "vce_min_v", "V", 3),
    Figure("vce_max", "VCE max", "vce_max_v", "vce_max_v", "V", 3),
    Figure("mu_min", "mu min", "mu_min", "mu_min", "", 3),
) + tuple(Figure(code, code, code, code, "", 0) for code in predictions.CODES)
FIGURES = JUDGED + SHOWN
BY_KEY = {figure.key: figure for figure in FIGURES}


class ComparisonError(ValueError):
    pass


def fixed(value, decimals):
    # a difference that rounds to nothing must not print as -0.00
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def difference(figure, predicted, bench, where):
    if not figure.relative:
        return predicted - bench
    if bench <= 0:
        raise ComparisonError(f"{where}: the bench gives {figure.label} as {bench}, which no difference in percent "
                              f"can be taken of")
    return 100.0 * (predicted - bench) / bench


def read_causes(path):
    """The hand-written causes by (figure, corner, profile name)."""
    path = pathlib.Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ComparisonError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise ComparisonError(f"{path} is not TOML ({error})") from None
    causes = {}
    for key, corners_of in document.items():
        if key not in {figure.key for figure in JUDGED} or not isinstance(corners_of, dict):
            raise ComparisonError(f"{path}: {key!r} is not a table of a judged figure")
        for corner, names in corners_of.items():
            if not isinstance(names, dict):
                raise ComparisonError(f"{path}: {key}.{corner} is not a table of profiles")
            for name, text in names.items():
                if not isinstance(text, str) or not text.strip():
                    raise ComparisonError(f"{path}: {key}.{corner}.{name} is not a sentence")
                causes[key, corner, name] = text.strip()
    return causes


def rows(record, points, fit_corner, causes):
    """One dict of text cells for each figure at each point, in the order of the specification's corners."""
    table = []
    used = set()
    for corner, profile in points:
        point = points[corner, profile]
        name = point["name"]
        for figure in FIGURES:
            where = f"{figure.key} at {corner} in {name}"
            predicted = point[figure.predicted]
            bench = record.value(figure.bench_row(name), corner, profile)
            shown_difference = fixed(difference(figure, predicted, bench, where), figure.difference_decimals)
            verdict = cause = ""
            if figure.tolerance is not None:
                verdict = "agree" if abs(float(shown_difference)) <= figure.tolerance else "miss"
                if (figure.key, corner, name) in causes:
                    if verdict == "agree":
                        raise ComparisonError(f"a cause is given for {where}, which agrees; remove it from "
                                              f"{CAUSES.name}")
                    cause = causes[figure.key, corner, name]
                    used.add((figure.key, corner, name))
            uncorrected = point["model"].get(figure.predicted) if figure.predicted in predictions.RAW else None
            table.append({
                "corner": corner,
                "profile": str(profile),
                "name": name,
                "part": "fit" if corner == fit_corner else "test",
                "figure": figure.key,
                "unit": figure.unit,
                "predicted": fixed(predicted, figure.decimals),
                "uncorrected": "" if uncorrected is None else fixed(uncorrected, figure.decimals),
                "bench": fixed(bench, figure.decimals),
                "difference": shown_difference,
                "difference_unit": figure.difference_unit,
                "tolerance": "" if figure.tolerance is None else f"{figure.tolerance:g}",
                "verdict": verdict,
                "cause": cause,
            })
    unknown = sorted(set(causes) - used)
    if unknown:
        figure, corner, name = unknown[0]
        raise ComparisonError(f"a cause is given for {figure} at {corner} in {name}, which is not a point of the "
                              f"table")
    return table


def summary(table):
    """For each judged figure: points, points that agree (all, fit, test) and the worst difference's row."""
    found = []
    for figure in JUDGED:
        judged = [row for row in table if row["figure"] == figure.key]
        worst = judged[0]
        for row in judged[1:]:
            if abs(float(row["difference"])) > abs(float(worst["difference"])):
                worst = row
        agree = [row for row in judged if row["verdict"] == "agree"]
        found.append({
            "figure": figure,
            "points": len(judged),
            "agree": len(agree),
            "fit": (sum(row["part"] == "fit" for row in agree), sum(row["part"] == "fit" for row in judged)),
            "test": (sum(row["part"] == "test" for row in agree), sum(row["part"] == "test" for row in judged)),
            "worst": worst,
        })
    return found


def summary_lines(table):
    lines = []
    for entry in summary(table):
        figure, worst = entry["figure"], entry["worst"]
        lines.append(f"{figure.label}: {entry['agree']} of {entry['points']} points agree within "
                     f"{figure.tolerance:g} {unit_words(figure.difference_unit)}, worst {worst['difference']} "
                     f"{unit_words(figure.difference_unit)} at {worst['corner']} in {worst['name']}")
    return lines


def unit_words(unit):
    return "percent" if unit == "%" else unit


def misses(table):
    """The missed points, figure by figure in the order of the table."""
    order = [figure.key for figure in JUDGED]
    return sorted((row for row in table if row["verdict"] == "miss"), key=lambda row: order.index(row["figure"]))


def pending_rows(table):
    """One signoff/pending row for each miss, from the cells of the table or of its committed CSV."""
    lines = []
    for row in misses(table):
        figure = BY_KEY[row["figure"]]
        unit = unit_words(row["difference_unit"])
        reason = (f"{figure.label} {row['predicted']} {row['unit']} predicted against {row['bench']} {row['unit']} "
                  f"on the bench at {row['corner']} in {row['name']}, {row['difference']} {unit} apart where "
                  f"{row['tolerance']} {unit} is allowed")
        if row["cause"]:
            reason += f"; {row['cause']}"
        lines.append(f"todo:model:{row['figure']}:{row['corner']}:{row['name']} {reason}")
    return lines


def read_csv(path):
    """The cells of a comparison CSV, as the generator wrote them."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith(f"# generated by {GENERATOR} "):
        raise ComparisonError(f"{path} does not open with the line of its generator")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ComparisonError(f"{path} has not the columns {','.join(COLUMNS)}")
    return list(reader)


def sources_line(record, netlist_sha256):
    return (f"{predictions.PATH}, {corrections.RECORD} ({record.run}) and {bench_record.NETLIST} "
            f"(sha256 {netlist_sha256[:12]})")


def to_csv(table, sources):
    buffer = io.StringIO()
    buffer.write(f"# generated by {GENERATOR} from {sources}; do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    return buffer.getvalue()


def list_table(title, headings, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [headings] + lines:
        text.append("   * - " + "\n     - ".join(cell or "n/a" for cell in cells))
    return "\n".join(text) + "\n"


def with_unit(label, unit):
    return f"{label} ({unit})" if unit else label


def judged_table(title, table, keys):
    headings = ["corner", "profile"]
    for key in keys:
        figure = BY_KEY[key]
        headings += [with_unit(f"{figure.label} predicted", figure.unit), with_unit(f"{figure.label} bench",
                     figure.unit), with_unit("difference", figure.difference_unit), "verdict"]
    lines = []
    for corner, name, cells in points_of(table):
        line = [corner, name]
        for key in keys:
            row = cells[key]
            line += [row["predicted"], row["bench"], row["difference"], row["verdict"]]
        lines.append(line)
    return list_table(title, headings, lines)


def shown_table(title, table, keys):
    headings = ["corner", "profile"] + [with_unit(BY_KEY[key].label, BY_KEY[key].unit) for key in keys]
    lines = [[corner, name] + [f"{cells[key]['predicted']} / {cells[key]['bench']}" for key in keys]
             for corner, name, cells in points_of(table)]
    return list_table(title, headings, lines)


def points_of(table):
    found = {}
    for row in table:
        found.setdefault((row["corner"], row["name"]), {})[row["figure"]] = row
    return [(corner, name, cells) for (corner, name), cells in found.items()]


def to_rst(table, sources, record, netlist_sha256, fit_corner, fit_source):
    count = len(points_of(table))
    parts = [
        f".. generated by {GENERATOR} from {sources}; do not edit",
        "",
        "Model against the testbenches",
        "=============================",
        "",
        f"The sizing predicts the figures of the lna at every corner of the specification and in every profile. "
        f"Each prediction stands below beside the figure that the testbenches gave on the schematic netlist in "
        f"{record.run} (SIGNOFF {record.verdict}). That netlist and the one that the prediction was made for "
        f"have the sha256 {netlist_sha256[:12]}.",
        "",
        f"The predicted S21, NF and IIP3 carry offsets fitted at {fit_corner} to {fit_source}. The points at "
        f"{fit_corner} are therefore the fit, and those at the other corners are the test of the model.",
        "",
        "A point agrees where the difference (predicted less bench), rounded as printed, lies within the "
        "tolerance. The "
        "differences of the peak and of the current are given in percent of the bench figure. S11, VCE, mu and "
        "the calibrated tank codes are shown without a tolerance.",
        "",
    ]
    lines = []
    for entry in summary(table):
        figure, worst = entry["figure"], entry["worst"]
        lines.append([figure.label, f"{figure.tolerance:g} {unit_words(figure.difference_unit)}",
                      str(entry["agree"]), "{} of {}".format(*entry["fit"]), "{} of {}".format(*entry["test"]),
                      f"{worst['difference']} {unit_words(worst['difference_unit'])}",
                      f"{worst['corner']}, {worst['name']}"])
    parts.append(list_table("Agreement of the model", ["figure", "tolerance", f"agree (of {count})",
                                                        f"agree at {fit_corner} (fit)", "agree elsewhere (test)",
                                                        "worst difference", "worst at"], lines))
    missed = misses(table)
    if missed:
        parts.append("Every miss is listed in the pending list of the sign-off with its figures. Its cause is "
                     "given where it is known.\n")
        parts.append(list_table("Misses", ["figure", "corner", "profile", "predicted", "bench", "difference",
                                           "cause"],
                                [[BY_KEY[row["figure"]].label, row["corner"], row["name"],
                                  f"{row['predicted']} {row['unit']}", f"{row['bench']} {row['unit']}",
                                  f"{row['difference']} {unit_words(row['difference_unit'])}",
                                  row["cause"] or "not known"] for row in missed]))
    else:
        parts.append("Every judged point agrees.\n")
    parts += [
        judged_table("Gain and noise figure", table, ("s21", "nf")),
        judged_table("Linearity and RF-rail current", table, ("iip3", "rf_current")),
        judged_table("S21 peak of the profile", table, ("peak",)),
        "The tables below give the prediction and the bench figure of each point as predicted / bench.",
        "",
        shown_table("Input match, collector-emitter voltages and stability", table,
                    ("s11", "vce_min", "vce_max", "mu_min")),
        shown_table("Calibrated tank codes", table, predictions.CODES),
    ]
    return "\n".join(parts)


def fit_of(document):
    fitted = document.get("corrections")
    fit_corner = fitted.get("fit_corner") if isinstance(fitted, dict) else None
    source = fitted.get("source") if isinstance(fitted, dict) else None
    if not isinstance(fit_corner, str) or not isinstance(source, str) or not source:
        raise ComparisonError(f"{predictions.PATH} names no fit corner and source of its corrections")
    return fit_corner, source


def build_table(build, record_path, causes_path):
    build = pathlib.Path(build)
    netlist = build / "netlist" / "lna.spice"
    try:
        record = corrections.current_record(record_path, netlist)
    except corrections.CorrectionError as error:
        raise ComparisonError(str(error)) from None
    netlist_sha256 = record.netlist_sha256
    document, points = predictions.read(build / "sizing" / "predictions.json")
    fit_corner, fit_source = fit_of(document)
    if fit_corner not in {corner for corner, _ in points}:
        raise ComparisonError(f"the corrections were fitted at {fit_corner}, which is not a corner of the table")
    table = rows(record, points, fit_corner, read_causes(causes_path))
    return table, record, netlist_sha256, fit_corner, fit_source


def write(build, record_path=corrections.RECORD, causes_path=CAUSES):
    table, record, netlist_sha256, fit_corner, fit_source = build_table(build, record_path, causes_path)
    sources = sources_line(record, netlist_sha256)
    csv_text = to_csv(table, sources)
    rst_text = to_rst(table, sources, record, netlist_sha256, fit_corner, fit_source)
    folder = pathlib.Path(build) / "views"
    folder.mkdir(parents=True, exist_ok=True)
    files.write_text(folder / "comparison.csv", csv_text)
    files.write_text(folder / "comparison.rst", rst_text)
    return table, (folder / "comparison.csv", folder / "comparison.rst")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=GENERATOR,
        description="Write views/comparison.csv and views/comparison.rst of a build folder: the sizing's "
                    "predictions beside the bench record at every corner and profile.")
    parser.add_argument("build", nargs="?", default="build", help="build folder (default build)")
    parser.add_argument("--record", default=corrections.RECORD, help=f"bench record (default {corrections.RECORD})")
    parser.add_argument("--causes", default=str(CAUSES), help="hand-written causes of the misses")
    parser.add_argument("--pending", action="store_true",
                        help="print one signoff/pending row for each miss and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.pending:
            table = build_table(args.build, args.record, args.causes)[0]
        else:
            table, paths = write(args.build, args.record, args.causes)
    except (ComparisonError, bench_record.RecordError, predictions.PredictionError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 2
    if args.pending:
        for line in pending_rows(table):
            print(line)
        return 0
    for path in paths:
        print(f"wrote {path}")
    for line in summary_lines(table):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

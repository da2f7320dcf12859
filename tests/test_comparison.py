import json
import pathlib
import subprocess
import sys

import docutils.core
import pytest

from cestune.views import bench_record, comparison, predictions
from comparison_cases import CORNERS, NAMES, RUN, build_folder, point, sample_predictions

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMITTED_CSV = ROOT / "views" / "comparison.csv"
COMMITTED_RST = ROOT / "doc" / "comparison_table.rst"
NOT_YET = "the committed table is generated from the sizing's predictions.json after the merge"
# figure of the predictions for each judged figure of the table
JUDGED = {"s21": "s21_db", "nf": "nf_db", "iip3": "iip3_dbm", "peak": "peak_ghz", "rf_current": "rf_current_ma"}


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    path = tmp_path_factory.mktemp("record") / "bench_figures.csv"
    path.write_text(bench_record.record_text(RUN, "776b89b"))
    return bench_record.read(path)


def no_causes(tmp_path):
    path = tmp_path / "causes.toml"
    path.write_text("# hand-written\n")
    return path


def bench_of(record, key, corner, profile):
    row = f"peak_{NAMES[profile]}" if key == "peak" else key
    return record.value(row, corner, profile)


def matching(record):
    """The sample predictions with every judged figure equal to the bench figure."""
    document = sample_predictions()
    for entry in document["points"]:
        for key, figure in JUDGED.items():
            entry[figure] = bench_of(record, key, entry["corner"], entry["profile"])
    return document


def table_of(record, document, causes=None):
    _, points = predictions.read_document(document)
    return comparison.rows(record, points, "tt", causes or {})


def cells(table, key, corner, name):
    return next(row for row in table if row["figure"] == key and row["corner"] == corner and row["name"] == name)


def test_every_point_has_every_figure(record):
    table = table_of(record, sample_predictions())
    assert len(table) == 16 * len(comparison.FIGURES)
    assert [row["corner"] for row in table[::len(comparison.FIGURES) * 4]] == CORNERS
    assert {row["part"] for row in table if row["corner"] == "tt"} == {"fit"}
    assert {row["part"] for row in table if row["corner"] != "tt"} == {"test"}
    row = cells(table, "s21", "slow_hot", "pcs1900")
    assert (row["predicted"], row["uncorrected"], row["bench"], row["difference"], row["verdict"]) == (
        "13.63", "13.01", "6.03", "7.60", "miss")
    row = cells(table, "tank2_code", "tt", "bluetooth")
    assert (row["predicted"], row["bench"], row["tolerance"], row["verdict"]) == ("2", "1", "", "")


def test_the_sample_misses_where_it_was_set_to(record):
    table = table_of(record, sample_predictions())
    missed = {(row["figure"], row["corner"], row["name"]) for row in table if row["verdict"] == "miss"}
    assert missed == ({(key, "slow_hot", name) for key in ("s21", "nf", "iip3") for name in NAMES}
                      | {("peak", "slow_hot", "bluetooth"), ("peak", "slow_hot", "wlan")})


@pytest.mark.parametrize("key, offset, verdict", [
    ("s21", 1.01, "miss"), ("s21", 0.99, "agree"), ("s21", -1.01, "miss"), ("s21", -0.99, "agree"),
    ("nf", 1.01, "miss"), ("nf", 0.99, "agree"), ("nf", -1.01, "miss"),
    ("iip3", 1.51, "miss"), ("iip3", 1.49, "agree"), ("iip3", -1.51, "miss"),
    ("peak", 1.01, "miss"), ("peak", 0.99, "agree"), ("peak", -1.01, "miss"),
    ("rf_current", 5.01, "miss"), ("rf_current", 4.99, "agree"), ("rf_current", -5.01, "miss"),
])
def test_a_point_just_past_or_inside_its_tolerance(record, key, offset, verdict):
    document = matching(record)
    bench = bench_of(record, key, "fast_hot", 1)
    moved = bench * (1 + offset / 100) if key in ("peak", "rf_current") else bench + offset
    point(document, "fast_hot", 1)[JUDGED[key]] = moved
    table = table_of(record, document)
    row = cells(table, key, "fast_hot", "wcdma")
    assert row["difference"] == f"{offset:.2f}"
    assert row["verdict"] == verdict
    assert [other["verdict"] for other in table if other["tolerance"] and other is not row] == ["agree"] * 79


@pytest.mark.parametrize("first, second, worst", [(0.4, -0.7, "wcdma"), (-0.7, 0.4, "pcs1900")])
def test_the_worst_difference_is_picked_in_either_order(record, first, second, worst):
    document = matching(record)
    point(document, "slow_cold", 0)["nf_db"] += first
    point(document, "slow_cold", 1)["nf_db"] += second
    entry = next(entry for entry in comparison.summary(table_of(record, document)) if entry["figure"].key == "nf")
    assert (entry["worst"]["corner"], entry["worst"]["name"]) == ("slow_cold", worst)
    assert entry["worst"]["difference"] == "-0.70"
    assert entry["agree"] == 16 and entry["fit"] == (4, 4) and entry["test"] == (12, 12)


def test_the_summary_counts_the_fit_and_the_test_apart(record):
    table = table_of(record, sample_predictions())
    lines = comparison.summary_lines(table)
    assert lines[0] == "S21: 12 of 16 points agree within 1 dB, worst 7.60 dB at slow_hot in pcs1900"
    assert lines[3] == "peak: 14 of 16 points agree within 1 percent, worst 1.25 percent at slow_hot in bluetooth"
    entry = comparison.summary(table)[0]
    assert entry["fit"] == (4, 4) and entry["test"] == (8, 12)


def test_a_cause_goes_with_its_miss_into_the_table_and_pending(record):
    causes = {("peak", "slow_hot", "wlan"): "the model holds the unloaded tank"}
    table = table_of(record, sample_predictions(), causes)
    assert cells(table, "peak", "slow_hot", "wlan")["cause"] == "the model holds the unloaded tank"
    assert cells(table, "peak", "slow_hot", "bluetooth")["cause"] == ""
    rows = comparison.pending_rows(table)
    assert rows[-1] == ("todo:model:peak:slow_hot:wlan peak 2.453 GHz predicted against 2.423 GHz on the bench at "
                        "slow_hot in wlan, 1.25 percent apart where 1 percent is allowed; the model holds the "
                        "unloaded tank")


@pytest.mark.parametrize("cause, message", [
    (("s21", "tt", "pcs1900"), "a cause is given for s21 at tt in pcs1900, which agrees"),
    (("s21", "slow_hot", "gsm"), "which is not a point of the table"),
    (("s21", "typical", "wlan"), "which is not a point of the table"),
])
def test_a_cause_of_no_miss_is_refused(record, cause, message):
    with pytest.raises(comparison.ComparisonError, match=message):
        table_of(record, sample_predictions(), {cause: "a cause"})


@pytest.mark.parametrize("text, message", [
    ('[s11.slow_hot]\nwlan = "a cause"\n', "'s11' is not a table of a judged figure"),
    ('[s21]\nslow_hot = "a cause"\n', "s21.slow_hot is not a table of profiles"),
    ('[s21.slow_hot]\nwlan = ""\n', "s21.slow_hot.wlan is not a sentence"),
    ('[s21.slow_hot\n', "is not TOML"),
])
def test_a_garbled_causes_file_is_refused(tmp_path, text, message):
    path = tmp_path / "causes.toml"
    path.write_text(text)
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.read_causes(path)


def test_the_committed_causes_file_reads_and_says_it_is_hand_written():
    text = comparison.CAUSES.read_text()
    assert text.startswith("# Causes of the comparison's misses, hand-written")
    comparison.read_causes(comparison.CAUSES)


def test_the_pending_rows_give_both_figures_and_the_difference(record):
    rows = comparison.pending_rows(table_of(record, sample_predictions()))
    assert len(rows) == 14
    assert rows[0] == ("todo:model:s21:slow_hot:pcs1900 S21 13.63 dB predicted against 6.03 dB on the bench at "
                       "slow_hot in pcs1900, 7.60 dB apart where 1 dB is allowed")
    assert [row.split()[0] for row in rows[4:6]] == ["todo:model:nf:slow_hot:pcs1900", "todo:model:nf:slow_hot:wcdma"]


def test_the_files_say_what_generated_them_and_repeat_exactly(tmp_path):
    outputs = []
    for name in ("one", "two"):
        build, record_path = build_folder(tmp_path / name)
        _, paths = comparison.write(build, record_path, no_causes(tmp_path))
        outputs.append([path.read_bytes() for path in paths])
    assert outputs[0] == outputs[1]
    csv_text, rst_text = (data.decode() for data in outputs[0])
    first = csv_text.splitlines()[0]
    assert first == ("# generated by python3 -m cestune.views.comparison from build/sizing/predictions.json, "
                     "views/bench_figures.csv (signoff run signoff/lna.toml at commit 776b89b) and "
                     "build/netlist/lna.spice (sha256 f7fc0f3fd6b4); do not edit")
    assert rst_text.splitlines()[0] == ".. " + first[2:]
    for text in (csv_text, rst_text):
        assert str(tmp_path) not in text and "/work" not in text
    assert "fitted at tt to signoff run signoff/lna.toml at commit 776b89b" in rst_text


def test_the_csv_reads_back_into_the_same_pending_rows(tmp_path, record):
    build, record_path = build_folder(tmp_path / "build")
    table, (csv_path, _) = comparison.write(build, record_path, no_causes(tmp_path))
    assert comparison.pending_rows(comparison.read_csv(csv_path)) == comparison.pending_rows(table)


def test_the_rst_parses_without_a_warning(tmp_path):
    build, record_path = build_folder(tmp_path / "build")
    _, (_, rst_path) = comparison.write(build, record_path, no_causes(tmp_path))
    document = docutils.core.publish_doctree(rst_path.read_text(), settings_overrides={"report_level": 5,
                                                                                       "halt_level": 5})
    assert [node.astext() for node in document.findall() if node.tagname == "system_message"] == []
    assert len([node for node in document.findall() if node.tagname == "table"]) == 7


def test_a_table_without_misses_says_so(tmp_path, record):
    build, record_path = build_folder(tmp_path / "build", matching(record))
    _, (_, rst_path) = comparison.write(build, record_path, no_causes(tmp_path))
    assert "Every judged point agrees." in rst_path.read_text()


def test_pending_prints_the_rows_and_writes_nothing(tmp_path):
    build, record_path = build_folder(tmp_path / "build")
    result = subprocess.run([sys.executable, "-m", "cestune.views.comparison", str(build), "--record",
                             str(record_path), "--causes", str(no_causes(tmp_path)), "--pending"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 14 and all(line.startswith("todo:model:") for line in lines)
    assert not (build / "views").exists()


def test_a_stale_record_stops_the_generator_in_one_line(tmp_path):
    build, record_path = build_folder(tmp_path / "build")
    comparison.write(build, record_path, no_causes(tmp_path))
    earlier = {path.name: path.read_bytes() for path in (build / "views").iterdir()}
    (build / "netlist" / "lna.spice").write_text("* lna resized\n.end\n")
    result = subprocess.run([sys.executable, "-m", "cestune.views.comparison", str(build), "--record",
                             str(record_path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert "sha256 f7fc0f3fd6b4" in result.stderr
    assert "the record is stale and must be renewed with a new sign-off run" in result.stderr
    assert {path.name: path.read_bytes() for path in (build / "views").iterdir()} == earlier


def drop_point(document):
    document["points"].remove(point(document, "slow_cold", 2))


def drop_figure(document):
    point(document, "fast_hot", 3).pop("nf_db")


def drop_raw_figure(document):
    point(document, "tt", 0)["model"].pop("iip3_dbm")


def garble_figure(document):
    point(document, "tt", 1)["s21_db"] = "15.5"


def garble_code(document):
    point(document, "tt", 1)["tank1_code"] = 32


def repeat_point(document):
    document["points"].append(point(document, "tt", 0))


def rename_profile(document):
    point(document, "slow_hot", 1)["name"] = "umts"


def unknown_corner(document):
    point(document, "tt", 0)["corner"] = "typical"


def drop_corrections(document):
    document.pop("corrections")


@pytest.mark.parametrize("edit, message", [
    (drop_point, "holds no point at slow_cold in profile 2"),
    (drop_figure, "nf_db is None, not a number"),
    (drop_raw_figure, "model.iip3_dbm is None, not a number"),
    (garble_figure, "s21_db is '15.5', not a number"),
    (garble_code, "tank1_code is 32, not a five-bit code"),
    (repeat_point, "holds tt in profile 0 twice"),
    (rename_profile, "profile 1 is named umts and wcdma at different corners"),
    (unknown_corner, "which the specification does not name"),
    (drop_corrections, "names no fit corner and source of its corrections"),
])
def test_a_missing_or_garbled_prediction_is_refused(tmp_path, edit, message):
    document = sample_predictions()
    edit(document)
    build, record_path = build_folder(tmp_path / "build", document)
    with pytest.raises((comparison.ComparisonError, predictions.PredictionError), match=message):
        comparison.write(build, record_path, no_causes(tmp_path))
    assert not (build / "views").exists()


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("vce_max_v,slow_hot,3,")],
     "holds no vce_max_v at slow_hot in profile 3"),
    (lambda lines: [line for line in lines if not line.startswith("tank2_codes_below,tt,2,")],
     "holds no tank2_codes_below at tt in profile 2"),
    (lambda lines: [line for line in lines if not line.startswith("peak_wcdma,fast_hot,1,")],
     "holds no peak_wcdma at fast_hot in profile 1"),
    (lambda lines: [line.replace("s11,tt,0,-21.56078", "s11,tt,0,-21,56078") for line in lines], "6 fields, not 5"),
    (lambda lines: [line.replace("rf_current,tt,1,6.53404", "rf_current,tt,1,6.53.404") for line in lines],
     "is not a number"),
    (lambda lines: [line.replace("peak_pcs1900,tt,0,1.92", "peak_pcs1900,tt,0,0") for line in lines],
     "no difference in percent"),
])
def test_a_missing_or_garbled_bench_figure_is_refused(tmp_path, edit, message):
    lines = edit(bench_record.record_text(RUN, "776b89b").splitlines())
    build, record_path = build_folder(tmp_path / "build", record_lines=lines)
    with pytest.raises((comparison.ComparisonError, bench_record.RecordError), match=message):
        comparison.write(build, record_path, no_causes(tmp_path))


@pytest.mark.parametrize("missing", ["predictions", "record", "netlist", "causes"])
def test_a_missing_file_stops_the_generator(tmp_path, missing):
    build, record_path = build_folder(tmp_path / "build")
    causes = no_causes(tmp_path)
    path = {"predictions": build / "sizing" / "predictions.json", "record": record_path,
            "netlist": build / "netlist" / "lna.spice", "causes": causes}[missing]
    path.unlink()
    assert comparison.main([str(build), "--record", str(record_path), "--causes", str(causes)]) == 2
    assert not (build / "views").exists()


def test_a_garbled_predictions_file_is_refused(tmp_path):
    build, record_path = build_folder(tmp_path / "build")
    (build / "sizing" / "predictions.json").write_text('{"points": [')
    with pytest.raises(predictions.PredictionError, match="is not JSON"):
        comparison.write(build, record_path, no_causes(tmp_path))


@pytest.mark.xfail(not COMMITTED_CSV.exists(), strict=True, reason=NOT_YET)
def test_the_committed_copies_say_they_are_generated():
    for path, opening in ((COMMITTED_CSV, "# generated by python3 -m cestune.views.comparison"),
                          (COMMITTED_RST, ".. generated by python3 -m cestune.views.comparison")):
        assert path.read_text().startswith(opening), path


@pytest.mark.xfail(not COMMITTED_CSV.exists(), strict=True, reason=NOT_YET)
def test_pending_holds_exactly_the_misses_of_the_committed_table():
    expected = comparison.pending_rows(comparison.read_csv(COMMITTED_CSV))
    listed = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
              if line.startswith("todo:model:")]
    assert listed == expected

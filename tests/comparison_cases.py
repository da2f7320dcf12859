"""The sample run, record and predictions that the tests of the bench record, the corrections and the comparison share."""

import json
import pathlib
import shutil

from cestune.views import bench_record

CASES = pathlib.Path(__file__).parent / "cases" / "comparison"
RUN = CASES / "signoff" / "lna"
NAMES = ["pcs1900", "wcdma", "bluetooth", "wlan"]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]


def copy_of_run(folder):
    shutil.copytree(RUN, folder)
    return folder


def sample_predictions():
    return json.loads((CASES / "predictions.json").read_text())


def build_folder(folder, document=None, record_lines=None):
    """A build folder with the sample netlist and predictions, and the record of the sample run beside it."""
    (folder / "netlist").mkdir(parents=True)
    (folder / "sizing").mkdir()
    shutil.copy(CASES / "lna.spice", folder / "netlist" / "lna.spice")
    document = sample_predictions() if document is None else document
    (folder / "sizing" / "predictions.json").write_text(json.dumps(document, indent=1) + "\n")
    lines = bench_record.record_text(RUN, "776b89b").splitlines() if record_lines is None else record_lines
    record = folder.parent / f"{folder.name}_bench_figures.csv"
    record.write_text("\n".join(lines) + "\n")
    return folder, record


def point(document, corner, profile):
    return next(entry for entry in document["points"] if entry["corner"] == corner and entry["profile"] == profile)

import hashlib
import json
import pathlib

import pytest

from cestune.views import bench_record

import bench_runs

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORD = ROOT / "views" / "bench_figures.csv"
# a test corner and profile, away from the fit at tt
CORNER, PROFILE = "slow_cold", 1
ALLOWED = {"s21": ("s21_db", 1.0), "nf": ("nf_db", 1.0), "iip3": ("iip3_dbm", 1.5)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return bench_runs.built_lna(tmp_path_factory.mktemp("run"))


@pytest.fixture(scope="module")
def point(built):
    document = json.loads((built / "sizing" / "predictions.json").read_text())
    return next(item for item in document["points"] if item["corner"] == CORNER and item["profile"] == PROFILE)


@pytest.fixture(scope="module")
def record(built):
    found = bench_record.read(RECORD)
    digest = hashlib.sha256((built / "netlist" / "lna.spice").read_bytes()).hexdigest()
    assert found.netlist_sha256 == digest, "the bench record is stale: it was taken on another lna.spice"
    return found


@pytest.mark.parametrize("row", sorted(ALLOWED))
def test_a_prediction_agrees_with_its_bench_figure(point, record, row):
    key, allowed = ALLOWED[row]
    bench = record.value(row, CORNER, PROFILE)
    assert abs(point[key] - bench) <= allowed, f"{row}: {point[key]} predicted against {bench} on the bench"


@pytest.mark.parametrize("row, wrong", [
    ("s21", lambda value: value + 20 * 0.30103),
    ("s21", lambda value: -value),
    ("nf", lambda value: 10 * 0.30103 + value),
    ("iip3", lambda value: value - 10 * 0.30103),
])
def test_a_factor_of_two_or_a_sign_would_be_caught(point, record, row, wrong):
    key, allowed = ALLOWED[row]
    assert abs(wrong(point[key]) - record.value(row, CORNER, PROFILE)) > allowed

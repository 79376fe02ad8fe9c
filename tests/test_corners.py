"""The extractor on the design's simulated readings at each locked corner, as read, misread and refused."""

import csv
import math
from pathlib import Path

import pytest

from extractor import ExtractionError, extract, read_bounds, read_readings, read_tables

CASES = Path(__file__).resolve().parent / "cases"
TABLES = read_tables(CASES / "corner_tables.csv")
BOUNDS = read_bounds(CASES / "corner_bounds.toml")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# Locked extraction rows: Fmin in dB and Gamma_opt, 0.1 at typical
ROWS = {"tt": (0.1, 0.1), "ss_hot": (0.3, 0.15), "ss_cold": (0.3, 0.15), "ff_cold": (0.3, 0.15)}


def truth(corner):
    with open(CASES / "corner_truth.csv", newline="") as handle:
        rows = {row["corner"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    row = rows[corner]
    yopt = complex(float(row["gopt_s"]), float(row["bopt_s"]))
    return float(row["fmin_db"]), (0.02 - yopt) / (0.02 + yopt)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_readings_accepted(corner):
    readings = read_readings(CASES / f"corner_readings_{corner}.csv")
    result = extract(readings.nf_db_by_state, readings.temp_k, TABLES, BOUNDS)
    fmin_db, gamma_opt = truth(corner)
    fmin_row, gamma_row = ROWS[corner]
    assert abs(result.fmin_db - fmin_db) < fmin_row
    assert abs(result.gamma_opt - gamma_opt) < gamma_row


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_linear_given_as_db_refused(corner):
    readings = read_readings(CASES / f"corner_readings_{corner}.csv")
    linear = {state: 10 ** (value / 10) for state, value in readings.nf_db_by_state.items()}
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(linear, readings.temp_k, TABLES, BOUNDS)


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_db_given_as_linear_refused(corner):
    readings = read_readings(CASES / f"corner_readings_{corner}.csv")
    twice = {state: 10 * math.log10(value) for state, value in readings.nf_db_by_state.items()}
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(twice, readings.temp_k, TABLES, BOUNDS)


@pytest.mark.parametrize("corner", ("ss_hot", "ss_cold", "ff_cold"))
def test_corner_readings_at_the_wrong_end_refused(corner):
    # A cold part filed as hot, or a hot one as cold, leaves the window too.
    readings = read_readings(CASES / f"corner_readings_{corner}.csv")
    other = 358.15 if readings.temp_k < 300 else 253.15
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(readings.nf_db_by_state, other, TABLES, BOUNDS)

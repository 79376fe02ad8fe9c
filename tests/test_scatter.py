"""RMS errors under seeded reading scatter."""

import dataclasses
import math
from pathlib import Path

import pytest

from extractor import read_bounds, read_tables, scatter
from noise_model import TRUTH, readings

CASES = Path(__file__).resolve().parent / "cases"
TABLES = read_tables(CASES / "typical.csv")
BOUNDS = read_bounds(CASES / "bounds.toml")
VALUES = readings(TRUTH, TABLES, 300.0)


def spread(scatter_db, values=VALUES, bounds=BOUNDS, **keywords):
    return scatter.errors(values, 300.0, TABLES, bounds, TRUTH.fmin_db, TRUTH.gamma_opt, scatter_db, **keywords)


def test_no_scatter_gives_the_exact_answer():
    result = spread(0.0, draws=5)
    assert result.rms_fmin_db < 1e-9 and result.rms_gamma < 1e-9 and result.refused == 0.0


def test_offset_readings_give_their_own_error():
    # Every reading 0.1 dB high: the error is the same in every draw, so the RMS is its size.
    high = {state: value + 0.1 for state, value in VALUES.items()}
    result = spread(0.0, values=high, draws=3)
    assert 0.05 < result.rms_fmin_db < 0.2


def test_error_grows_with_scatter():
    small, large = spread(0.01), spread(0.02)
    assert small.refused == 0.0 and large.refused == 0.0
    assert 1.7 < large.rms_fmin_db / small.rms_fmin_db < 2.3
    assert 1.7 < large.rms_gamma / small.rms_gamma < 2.3


def test_seeded():
    assert spread(0.05, seed=3) == spread(0.05, seed=3)
    assert spread(0.05, seed=3) != spread(0.05, seed=4)


def test_refusals_are_counted():
    closed = dataclasses.replace(BOUNDS, condition_max=1.0001)
    result = spread(0.05, bounds=closed, draws=10)
    assert result.refused == 1.0 and math.isinf(result.rms_fmin_db) and math.isinf(result.rms_gamma)


def test_stated_scatter_sets_the_refusals():
    # 0.05 dB of scatter read by an extractor told 0.005 dB: the residual bound refuses a large share.
    told_small = spread(0.05, draws=100, stated_db=0.005)
    told_right = spread(0.05, draws=100)
    assert told_small.refused > 0.3 and told_right.refused < 0.05


@pytest.mark.parametrize("keywords", [dict(draws=0), dict(draws=2.5), dict(scatter_db=-0.01), dict(scatter_db=math.nan)])
def test_garbled_input_refused(keywords):
    arguments = dict(scatter_db=0.05, draws=10)
    arguments.update(keywords)
    with pytest.raises(ValueError):
        spread(**arguments)

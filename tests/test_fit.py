"""Extraction against the forward model on the test tables."""

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from extractor import ExtractionError, extract, fit, read_bounds, read_tables
from noise_model import TRUTH, Device, matches, readings, measured_nf_db

CASES = Path(__file__).resolve().parent / "cases"
TABLES = read_tables(CASES / "typical.csv")
BOUNDS = read_bounds(CASES / "bounds.toml")

# The variants are other devices, so the reading window of the test bank does not hold for them.
OPEN_WINDOW = dataclasses.replace(BOUNDS, window_low_db=(-100.0, -100.0), window_high_db=(100.0, 100.0))
OPEN_RESIDUAL = dataclasses.replace(BOUNDS, residual_corner_db=100.0)

# Corner-like banks: susceptance and gain moved away from the typical tables, die temperature in kelvin
CORNERS = {
    "ss_hot": dict(temp_k=358.0, susceptance_scale=1.08, gain_scale=0.98),
    "ss_cold": dict(temp_k=253.0, susceptance_scale=1.08, gain_scale=0.98),
    "ff_cold": dict(temp_k=253.0, susceptance_scale=0.92, gain_scale=1.01),
}


def corner_readings(name, seed=1):
    corner = CORNERS[name]
    values = readings(TRUTH, TABLES, corner["temp_k"], corner["susceptance_scale"], corner["gain_scale"])
    noise = np.random.default_rng(seed).normal(0.0, 0.01, len(values))
    return {state: value + error for (state, value), error in zip(values.items(), noise)}, corner["temp_k"]


def test_recovers_known_parameters():
    result = extract(readings(TRUTH, TABLES, 300.0), 300.0, TABLES, BOUNDS)
    assert matches(result, TRUTH)
    assert result.fmin_db == pytest.approx(TRUTH.fmin_db, abs=1e-9)
    assert result.rn == pytest.approx(TRUTH.rn, rel=1e-9)
    assert result.gopt == pytest.approx(TRUTH.gopt, rel=1e-9)
    assert result.bopt == pytest.approx(TRUTH.bopt, rel=1e-9)
    assert result.gamma_opt == pytest.approx(TRUTH.gamma_opt, abs=1e-9)
    assert result.residual_db < 1e-9


def test_recovers_from_four_states():
    values = readings(TRUTH, TABLES, 300.0)
    subset = {state: values[state] for state in (0, 2, 3, 5)}
    assert matches(extract(subset, 300.0, TABLES, BOUNDS), TRUTH)


VARIANTS = {
    "fmin minus one doubled": dataclasses.replace(TRUTH, fmin_db=10 * math.log10(1 + 2 * (TRUTH.fmin - 1))),
    "rn doubled": dataclasses.replace(TRUTH, rn=2 * TRUTH.rn),
    "gopt doubled": dataclasses.replace(TRUTH, gopt=2 * TRUTH.gopt),
    "bopt doubled": dataclasses.replace(TRUTH, bopt=2 * TRUTH.bopt),
    "bopt sign swapped": dataclasses.replace(TRUTH, bopt=-TRUTH.bopt),
}


@pytest.mark.parametrize("name", VARIANTS)
def test_changed_parameter_is_caught(name):
    variant = VARIANTS[name]
    result = extract(readings(variant, TABLES, 300.0), 300.0, TABLES, OPEN_WINDOW)
    assert matches(result, variant)
    assert not matches(result, TRUTH)


def test_swapped_susceptance_in_tables_is_caught():
    mirrored = {state: dataclasses.replace(row, bs=-row.bs) for state, row in TABLES.items()}
    result = extract(readings(TRUTH, TABLES, 300.0), 300.0, mirrored, OPEN_WINDOW)
    assert not matches(result, TRUTH)


@pytest.mark.parametrize("name", CORNERS)
def test_corner_readings_pass(name):
    values, temp_k = corner_readings(name)
    result = extract(values, temp_k, TABLES, BOUNDS)
    assert abs(result.fmin_db - TRUTH.fmin_db) < 0.2
    assert abs(result.gamma_opt - TRUTH.gamma_opt) < 0.1


@pytest.mark.parametrize("name", CORNERS)
def test_linear_given_as_db_is_refused_by_window(name):
    values, temp_k = corner_readings(name)
    linear = {state: 10 ** (value / 10) for state, value in values.items()}

    # Without the window the misread passes every other refusal and gives a wrong answer.
    wrong = extract(linear, temp_k, TABLES, OPEN_WINDOW)
    assert wrong.residual_db <= BOUNDS.residual_corner_db
    assert abs(wrong.fmin_db - TRUTH.fmin_db) > 0.2

    with pytest.raises(ExtractionError, match="outside its window"):
        extract(linear, temp_k, TABLES, BOUNDS)


@pytest.mark.parametrize("name", CORNERS)
def test_db_given_as_linear_is_refused(name):
    values, temp_k = corner_readings(name)
    twice = {state: 10 * math.log10(value) for state, value in values.items()}
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(twice, temp_k, TABLES, BOUNDS)

    # The residual refuses it as well, because the map is not affine in F.
    with pytest.raises(ExtractionError, match="residual"):
        extract(twice, temp_k, TABLES, OPEN_WINDOW)


def test_window_follows_die_temperature():
    # The hot end's honest reading lies above the cold end's window, so a hot part filed as cold is refused.
    hot = readings(TRUTH, TABLES, 358.0, 1.08, 0.98)
    assert extract(hot, 358.0, TABLES, BOUNDS)
    shifted = {state: value + 0.3 for state, value in hot.items()}
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(shifted, 253.0, TABLES, BOUNDS)


def test_window_needs_its_state():
    values = readings(TRUTH, TABLES, 300.0)
    with pytest.raises(ExtractionError, match="state 0"):
        extract({state: values[state] for state in (1, 2, 3, 4, 5)}, 300.0, TABLES, BOUNDS)


def test_window_widens_with_stated_scatter():
    values = readings(TRUTH, TABLES, 300.0)
    low, high = fit.window_db(BOUNDS, 300.0, 0.05)
    values[0] = high + 0.05
    with pytest.raises(ExtractionError, match="outside its window"):
        extract(values, 300.0, TABLES, OPEN_RESIDUAL, scatter_db=0.05)
    assert extract(values, 300.0, TABLES, OPEN_RESIDUAL, scatter_db=0.1)


def test_residual_bound_follows_stated_scatter():
    # Readings with 0.05 dB of scatter drawn once, and a residual near 0.05 dB
    values = readings(TRUTH, TABLES, 300.0)
    noise = [0.07, -0.06, 0.05, -0.08, 0.06, -0.05]
    noisy = {state: value + error for (state, value), error in zip(values.items(), noise)}
    result = extract(noisy, 300.0, TABLES, BOUNDS, scatter_db=0.05)
    assert 0.01 < result.residual_db < fit.residual_bound_db(6, BOUNDS.residual_corner_db, 0.05)
    with pytest.raises(ExtractionError, match="residual"):
        extract(noisy, 300.0, TABLES, BOUNDS, scatter_db=0.005)


@pytest.mark.parametrize("scatter_db", [-0.01, float("nan"), float("inf"), 2.0, "0.05", None])
def test_garbled_scatter_refused(scatter_db):
    with pytest.raises(ExtractionError, match="reading scatter"):
        extract(readings(TRUTH, TABLES, 300.0), 300.0, TABLES, BOUNDS, scatter_db=scatter_db)


@pytest.mark.parametrize("dof, tail, quantile", [(1, 0.005, 7.8794), (2, 0.005, 10.5966), (3, 0.05, 7.8147), (4, 0.01, 13.2767)])
def test_chi_square_quantile(dof, tail, quantile):
    assert fit.chi_square_quantile(dof, tail) == pytest.approx(quantile, abs=1e-3)


def test_residual_bound_values():
    # Six readings leave two degrees of freedom, whose quantile is -2 ln(share); four readings leave none
    quantile = -2 * math.log(fit.REFUSAL_SHARE)
    assert fit.residual_bound_db(6, 0.02, 0.05) == pytest.approx(0.02 + 0.05 * math.sqrt(quantile / 6), abs=1e-6)
    assert fit.residual_bound_db(4, 0.02, 0.05) == 0.02
    assert fit.residual_bound_db(6, 0.0, 0.1) == pytest.approx(2 * fit.residual_bound_db(6, 0.0, 0.05))


def test_fewer_than_four_states_refused():
    values = readings(TRUTH, TABLES, 300.0)
    with pytest.raises(ExtractionError, match="at least 4"):
        extract({state: values[state] for state in (0, 3, 5)}, 300.0, TABLES, BOUNDS)


def test_singular_set_refused():
    tables = read_tables(CASES / "singular.csv")
    with pytest.raises(ExtractionError, match="condition number"):
        extract(readings(TRUTH, tables, 300.0), 300.0, tables, BOUNDS)


def test_three_distinct_admittances_refused():
    tables = dict(TABLES)
    tables[4] = dataclasses.replace(tables[4], gs=tables[3].gs, bs=tables[3].bs)
    values = readings(TRUTH, tables, 300.0)
    with pytest.raises(ExtractionError, match="condition number"):
        extract({state: values[state] for state in (0, 3, 4, 5)}, 300.0, tables, BOUNDS)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "2.1", None])
def test_reading_not_finite_refused(bad):
    values = readings(TRUTH, TABLES, 300.0)
    values[2] = bad
    with pytest.raises(ExtractionError, match="finite"):
        extract(values, 300.0, TABLES, BOUNDS)


def test_unknown_state_refused():
    values = readings(TRUTH, TABLES, 300.0)
    values[7] = 2.0
    with pytest.raises(ExtractionError, match="not in the tables"):
        extract(values, 300.0, TABLES, BOUNDS)


@pytest.mark.parametrize("temp_k", [85.0, 0.0, 3000.0, float("nan"), 242.0, 369.0])
def test_temperature_out_of_range_refused(temp_k):
    with pytest.raises(ExtractionError, match="die temperature"):
        extract(readings(TRUTH, TABLES, 300.0), temp_k, TABLES, BOUNDS)


@pytest.mark.parametrize("true_k", [253.0, 300.0, 358.0])
@pytest.mark.parametrize("offset_k", [-10.0, 10.0])
def test_temperature_ten_kelvin_off(true_k, offset_k):
    result = extract(readings(TRUTH, TABLES, true_k), true_k + offset_k, TABLES, BOUNDS)
    assert abs(result.fmin_db - TRUTH.fmin_db) <= 0.05


def test_core_below_one_refused():
    values = readings(TRUTH, TABLES, 300.0)
    # Below the bank's own noise factor of 1.81 (2.58 dB)
    values[5] = 2.0
    with pytest.raises(ExtractionError, match="below 1"):
        extract(values, 300.0, TABLES, OPEN_WINDOW)


def core_readings(a, b, c, d, temp_k=300.0):
    """Readings from chosen fit coefficients, for refusals the physical model cannot reach."""
    values = {}
    for state, row in TABLES.items():
        core = a + b * (row.gs + row.bs**2 / row.gs) + c / row.gs + d * row.bs / row.gs
        values[state] = measured_nf_db(core, row.ga, row.df_buffer, temp_k)
    return values


def test_negative_rn_refused():
    with pytest.raises(ExtractionError, match="Rn"):
        extract(core_readings(3.0, -5.0, 0.001, 0.05), 300.0, TABLES, OPEN_WINDOW)


def test_negative_root_refused():
    # Bopt of 20 mS with C/B of only 1e-4 S^2
    rn = TRUTH.rn
    with pytest.raises(ExtractionError, match="C/B"):
        extract(core_readings(1.2, rn, rn * 1e-4, -2 * rn * 0.02), 300.0, TABLES, OPEN_WINDOW)


def test_fmin_below_one_refused():
    device = Device(fmin_db=-0.3, rn=22.0, gopt=0.045, bopt=0.030)
    with pytest.raises(ExtractionError, match="Fmin"):
        extract(readings(device, TABLES, 300.0), 300.0, TABLES, OPEN_WINDOW)


def test_nan_fit_refused(monkeypatch):
    def broken(matrix, values, rcond=None):
        return np.full(matrix.shape[1], np.nan), None, None, None

    monkeypatch.setattr(np.linalg, "lstsq", broken)
    with pytest.raises(ExtractionError):
        extract(readings(TRUTH, TABLES, 300.0), 300.0, TABLES, BOUNDS)

"""The forward model and the extraction against scikit-rf's own noise figure formula."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from extractor import extract, read_bounds, read_tables
from noise_model import TRUTH, measured_nf_db, noise_factor

CASES = Path(__file__).resolve().parent / "cases"
TABLES = read_tables(CASES / "typical.csv")
BOUNDS = read_bounds(CASES / "bounds.toml")


def reference_network():
    frequency = skrf.Frequency(2.44, 2.44, 1, unit="GHz")
    network = skrf.Network(frequency=frequency, s=np.zeros((1, 2, 2), dtype=complex), z0=50)
    network.set_noise_a(frequency, nfmin_db=TRUTH.fmin_db, gamma_opt=TRUTH.gamma_opt, rn=TRUTH.rn)
    return network


def test_forward_model_matches_scikit_rf():
    network = reference_network()
    assert network.nfmin[0] == pytest.approx(TRUTH.fmin, rel=1e-12)
    assert network.rn[0] == pytest.approx(TRUTH.rn, rel=1e-12)
    assert network.y_opt[0] == pytest.approx(TRUTH.yopt, rel=1e-12)
    for row in TABLES.values():
        ys = complex(row.gs, row.bs)
        assert network.nf(np.array([1.0 / ys]))[0] == pytest.approx(noise_factor(TRUTH, ys), rel=1e-12)


def test_extraction_from_scikit_rf_readings():
    network = reference_network()
    temp_k = 300.0
    values = {
        state: measured_nf_db(network.nf(np.array([1.0 / complex(row.gs, row.bs)]))[0].real, row.ga, row.df_buffer, temp_k)
        for state, row in TABLES.items()
    }
    result = extract(values, temp_k, TABLES, BOUNDS)
    assert result.fmin == pytest.approx(network.nfmin[0], rel=1e-9)
    assert result.rn == pytest.approx(network.rn[0], rel=1e-9)
    assert result.yopt == pytest.approx(network.y_opt[0], rel=1e-9)
    assert result.gamma_opt == pytest.approx(network.g_opt[0], abs=1e-9)

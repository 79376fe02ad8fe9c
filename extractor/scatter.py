"""Errors of the extraction under seeded reading scatter, for the bank's selection and the extract bench."""

import math
from typing import NamedTuple

import numpy as np

from extractor.errors import ExtractionError
from extractor.fit import DEFAULT_SCATTER_DB, extract


class ScatterErrors(NamedTuple):
    rms_fmin_db: float
    rms_gamma: float
    refused: float  # share of the draws that the extractor refused
    draws: int


def errors(nf_db_by_state, temp_k, tables, bounds, fmin_db, gamma_opt, scatter_db, draws=400, seed=1,
           stated_db=DEFAULT_SCATTER_DB):
    """RMS Fmin and Gamma_opt errors against the truth over seeded Gaussian scatter on every reading.

    scatter_db is added to the readings; stated_db is the scatter that the extractor is told. Draws that
    the extractor refuses count in the refused share and not in the RMS figures, which are infinite when
    every draw is refused.
    """
    if not (isinstance(draws, int) and draws > 0):
        raise ValueError(f"draws must be a positive whole number, not {draws!r}")
    if not (math.isfinite(scatter_db) and scatter_db >= 0):
        raise ValueError(f"scatter {scatter_db!r} dB is not a finite non-negative number")
    rng = np.random.default_rng(seed)
    states = sorted(nf_db_by_state)
    fmin_errors, gamma_errors, refused = [], [], 0
    for _ in range(draws):
        noise = rng.normal(0.0, scatter_db, len(states))
        noisy = {state: nf_db_by_state[state] + error for state, error in zip(states, noise)}
        try:
            result = extract(noisy, temp_k, tables, bounds, scatter_db=stated_db)
        except ExtractionError:
            refused += 1
            continue
        fmin_errors.append(result.fmin_db - fmin_db)
        gamma_errors.append(abs(result.gamma_opt - gamma_opt))
    if not fmin_errors:
        return ScatterErrors(math.inf, math.inf, 1.0, draws)
    return ScatterErrors(float(np.sqrt(np.mean(np.square(fmin_errors)))), float(np.sqrt(np.mean(np.square(gamma_errors)))),
                         refused / draws, draws)

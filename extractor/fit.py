"""Least-squares fit of the four noise parameters at the core plane."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

from extractor.errors import ExtractionError

T0_K = 290.0
Z0_OHM = 50.0
Y0_S = 1.0 / Z0_OHM
TEMP_MIN_K = 243.0
TEMP_MAX_K = 368.0
MIN_STATES = 4


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    gopt: float
    bopt: float
    residual_db: float

    @property
    def fmin_db(self):
        return 10.0 * math.log10(self.fmin)

    @property
    def yopt(self):
        return complex(self.gopt, self.bopt)

    @property
    def gamma_opt(self):
        return (Y0_S - self.yopt) / (Y0_S + self.yopt)


def is_finite_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def bank_noise_factor(ga, temp_k):
    return 1.0 + (temp_k / T0_K) * (1.0 / ga - 1.0)


def core_noise_factor(nf_db, state, temp_k):
    """De-embed one reading to the core plane: bank loss at die temperature, then the buffer by Friis."""
    measured = 10.0 ** (nf_db / 10.0)
    return 1.0 + (measured - bank_noise_factor(state.ga, temp_k)) * state.ga - state.df_buffer


def measured_nf_db(core, state, temp_k):
    """Forward of core_noise_factor, for the residual."""
    measured = bank_noise_factor(state.ga, temp_k) + (core + state.df_buffer - 1.0) / state.ga
    with np.errstate(divide="ignore", invalid="ignore"):
        return 10.0 * np.log10(measured)


def extract(nf_db_by_state, temp_k, tables, bounds):
    """Return NoiseParameters from {state: NF in dB} at die temperature temp_k, or raise ExtractionError."""
    if not (is_finite_number(temp_k) and TEMP_MIN_K <= temp_k <= TEMP_MAX_K):
        raise ExtractionError(f"die temperature {temp_k} K outside {TEMP_MIN_K:g} to {TEMP_MAX_K:g} K")

    # Readings
    states = sorted(nf_db_by_state)
    for state in states:
        if state not in tables:
            raise ExtractionError(f"state {state} is not in the tables")
        value = nf_db_by_state[state]
        if not is_finite_number(value):
            raise ExtractionError(f"reading of state {state} is not a finite number: {value!r}")
    if len(states) < MIN_STATES:
        raise ExtractionError(f"{len(states)} states read, at least {MIN_STATES} needed")

    nf_db = np.array([nf_db_by_state[state] for state in states], dtype=float)
    rows = [tables[state] for state in states]

    # Design matrix over admittances normalized to 20 mS, so that its condition number does not depend on units
    conductance = np.array([row.gs for row in rows]) / Y0_S
    susceptance = np.array([row.bs for row in rows]) / Y0_S
    matrix = np.column_stack(
        [np.ones(len(rows)), conductance + susceptance**2 / conductance, 1.0 / conductance, susceptance / conductance]
    )
    condition = np.linalg.cond(matrix)
    if not condition <= bounds.condition_max:
        raise ExtractionError(f"design matrix condition number {condition:.3g} above {bounds.condition_max:g}")

    # Step from through to lossiest state
    lossiest = min(tables, key=lambda state: tables[state].ga)
    for state in (0, lossiest):
        if state not in nf_db_by_state:
            raise ExtractionError(f"state {state} is needed for the step check and was not read")
    step = nf_db_by_state[lossiest] - nf_db_by_state[0]
    if not bounds.step_min_db <= step <= bounds.step_max_db:
        raise ExtractionError(
            f"NF step from state 0 to state {lossiest} is {step:.3f} dB, outside "
            f"{bounds.step_min_db:g} to {bounds.step_max_db:g} dB (is the NF really in dB?)"
        )

    # Core-plane noise factor
    core = np.array([core_noise_factor(value, row, temp_k) for value, row in zip(nf_db, rows)])
    for state, value in zip(states, core):
        if not value >= 1.0:
            raise ExtractionError(f"F at the core plane of state {state} is {value:.4f}, below 1")

    # Fit F = A + B (Gs + Bs^2/Gs) + C/Gs + D (Bs/Gs), then undo the normalization
    solution, *_ = np.linalg.lstsq(matrix, core, rcond=None)
    a = solution[0]
    b = solution[1] / Y0_S
    c = solution[2] * Y0_S
    d = solution[3]

    # Residual in dB of the tester's reading
    fitted_db = np.array([measured_nf_db(value, row, temp_k) for value, row in zip(matrix @ solution, rows)])
    residual_db = float(np.sqrt(np.mean((fitted_db - nf_db) ** 2)))
    if not residual_db <= bounds.residual_max_db:
        raise ExtractionError(f"fit residual {residual_db:.4f} dB RMS above {bounds.residual_max_db:g} dB")

    # Back-substitution from eq. (29)
    rn = b
    if not rn > 0:
        raise ExtractionError(f"Rn = {rn:.4g} ohm is not positive")
    bopt = -d / (2.0 * rn)
    square = c / rn - bopt**2
    if not square > 0:
        raise ExtractionError(f"C/B - Bopt^2 = {square:.4g} S^2 is not positive")
    gopt = math.sqrt(square)
    if not gopt > 0:
        raise ExtractionError(f"Gopt = {gopt:.4g} S is not positive")
    fmin = a + 2.0 * rn * gopt
    if not fmin - 1.0 > 0:
        raise ExtractionError(f"Fmin = {fmin:.4f} is not above 1")

    return NoiseParameters(fmin=float(fmin), rn=float(rn), gopt=float(gopt), bopt=float(bopt), residual_db=residual_db)

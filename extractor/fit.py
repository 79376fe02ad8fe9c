"""Least-squares fit of the four noise parameters at the core plane."""

import functools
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
DEFAULT_SCATTER_DB = 0.05
MAX_SCATTER_DB = 1.0
# Share of honest parts that each statistical refusal may turn away
REFUSAL_SHARE = 0.002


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


def chi_square_survival(x, dof):
    """P(X > x) for chi-square with a whole number of degrees of freedom."""
    half = x / 2.0
    if dof % 2 == 0:
        total = sum(half**k / math.factorial(k) for k in range(dof // 2))
        return math.exp(-half) * total
    total = sum(half ** (k + 0.5) / math.gamma(k + 1.5) for k in range((dof - 1) // 2))
    return math.erfc(math.sqrt(half)) + math.exp(-half) * total


@functools.lru_cache(maxsize=None)
def chi_square_quantile(dof, tail):
    """x with P(X > x) = tail, by bisection."""
    if dof == 0:
        return 0.0
    low, high = 0.0, 1.0
    while chi_square_survival(high, dof) > tail:
        high *= 2.0
    for _ in range(200):
        middle = (low + high) / 2.0
        if chi_square_survival(middle, dof) > tail:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


def residual_bound_db(states, residual_corner_db, scatter_db):
    """RMS residual that honest readings exceed in fewer than REFUSAL_SHARE of parts.

    The residual of n readings with four fitted terms carries n - 4 degrees of freedom of reading scatter.
    Adding the corner runs' own residual to the scatter's quantile bounds the sum by the triangle inequality.
    """
    return residual_corner_db + scatter_db * math.sqrt(chi_square_quantile(states - MIN_STATES, REFUSAL_SHARE) / states)


def window_db(bounds, temp_k, scatter_db):
    """Window for the window state's reading: the corner runs' range, the part margin and the scatter's tails."""
    low, high = bounds.window(temp_k)
    # two-sided normal quantile for REFUSAL_SHARE
    z = math.sqrt(chi_square_quantile(1, REFUSAL_SHARE))
    widen = bounds.window_margin_db + z * scatter_db
    return low - widen, high + widen


def design_matrix(rows):
    """Columns 1, Gs + Bs^2/Gs, 1/Gs, Bs/Gs over admittances normalized to 20 mS, so that the condition number
    does not depend on units."""
    conductance = np.array([row.gs for row in rows]) / Y0_S
    susceptance = np.array([row.bs for row in rows]) / Y0_S
    return np.column_stack(
        [np.ones(len(rows)), conductance + susceptance**2 / conductance, 1.0 / conductance, susceptance / conductance]
    )


def condition_number(tables):
    return float(np.linalg.cond(design_matrix([tables[state] for state in sorted(tables)])))


def extract(nf_db_by_state, temp_k, tables, bounds, scatter_db=DEFAULT_SCATTER_DB):
    """Return NoiseParameters from {state: NF in dB} at die temperature temp_k, or raise ExtractionError.

    scatter_db is the tester's RMS reading scatter, which sets the residual bound and widens the window
    on the window state's reading.
    """
    if not (is_finite_number(scatter_db) and 0 <= scatter_db <= MAX_SCATTER_DB):
        raise ExtractionError(f"reading scatter {scatter_db!r} dB outside 0 to {MAX_SCATTER_DB:g} dB")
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

    matrix = design_matrix(rows)
    condition = np.linalg.cond(matrix)
    if not condition <= bounds.condition_max:
        raise ExtractionError(f"design matrix condition number {condition:.3g} above {bounds.condition_max:g}")

    # One state's own reading, against the corner runs at this die temperature
    state = bounds.window_state
    if state not in nf_db_by_state:
        raise ExtractionError(f"state {state} is needed for the reading window and was not read")
    low, high = window_db(bounds, temp_k, scatter_db)
    if not low <= nf_db_by_state[state] <= high:
        raise ExtractionError(
            f"state {state} reads {nf_db_by_state[state]:.3f} dB, outside its window of {low:.3f} to {high:.3f} dB "
            f"at {temp_k:g} K (is the NF really in dB, and the temperature the die's?)"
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
    bound_db = residual_bound_db(len(states), bounds.residual_corner_db, scatter_db)
    if not residual_db <= bound_db:
        raise ExtractionError(f"fit residual {residual_db:.4f} dB RMS above {bound_db:.4f} dB")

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

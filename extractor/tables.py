"""Bank tables (source admittance, available gain, buffer term per state) and extraction bounds."""

import math
import tomllib
from dataclasses import dataclass

from extractor.csvfile import parse_number, parse_state, read_rows
from extractor.errors import ExtractionError

TABLE_COLUMNS = ("state", "gs_s", "bs_s", "ga", "df_buffer")
BOUND_KEYS = ("condition_max", "residual_max_db", "step_min_db", "step_max_db")


@dataclass(frozen=True)
class SourceState:
    """One state at the core plane: Ys = gs + j bs (S), available gain ga and buffer term df_buffer (linear)."""

    gs: float
    bs: float
    ga: float
    df_buffer: float


@dataclass(frozen=True)
class Bounds:
    condition_max: float
    residual_max_db: float
    step_min_db: float
    step_max_db: float


def read_tables(path):
    """Return {state: SourceState} from a tables CSV."""
    tables = {}
    for number, row in read_rows(path, TABLE_COLUMNS):
        where = f"{path} line {number}"
        state = parse_state(row["state"], where)
        if state in tables:
            raise ExtractionError(f"{where}: state {state} repeated")
        entry = SourceState(
            gs=parse_number(row["gs_s"], where),
            bs=parse_number(row["bs_s"], where),
            ga=parse_number(row["ga"], where),
            df_buffer=parse_number(row["df_buffer"], where),
        )
        if not entry.gs > 0:
            raise ExtractionError(f"{where}: gs_s must be positive")
        if not 0 < entry.ga <= 1:
            raise ExtractionError(f"{where}: ga must lie in (0, 1]")
        if not entry.df_buffer >= 0:
            raise ExtractionError(f"{where}: df_buffer must not be negative")
        tables[state] = entry
    if 0 not in tables:
        raise ExtractionError(f"{path}: no through state (state 0)")
    return tables


def read_bounds(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ExtractionError(f"{path}: {error}") from None

    values = {}
    for key in BOUND_KEYS:
        if key not in data:
            raise ExtractionError(f"{path}: missing key '{key}'")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ExtractionError(f"{path}: '{key}' must be a finite number")
        values[key] = float(value)
    unknown = sorted(set(data) - set(BOUND_KEYS))
    if unknown:
        raise ExtractionError(f"{path}: unknown key '{unknown[0]}'")

    bounds = Bounds(**values)
    if not bounds.step_min_db < bounds.step_max_db:
        raise ExtractionError(f"{path}: step_min_db must be below step_max_db")
    if not (bounds.condition_max > 1 and bounds.residual_max_db > 0):
        raise ExtractionError(f"{path}: condition_max must exceed 1 and residual_max_db must be positive")
    return bounds

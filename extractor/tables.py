"""Bank tables (source admittance, available gain, buffer term per state) and extraction bounds."""

import math
import tomllib
from dataclasses import dataclass

from extractor.csvfile import parse_number, parse_state, read_rows
from extractor.errors import ExtractionError

TABLE_COLUMNS = ("state", "gs_s", "bs_s", "ga", "df_buffer")
BOUND_KEYS = ("condition_max", "residual_corner_db", "window_state", "window_temp_k", "window_low_db",
              "window_high_db", "window_margin_db")
PAIR_KEYS = ("window_temp_k", "window_low_db", "window_high_db")


@dataclass(frozen=True)
class SourceState:
    """One state at the core plane: Ys = gs + j bs (S), available gain ga and buffer term df_buffer (linear)."""

    gs: float
    bs: float
    ga: float
    df_buffer: float


@dataclass(frozen=True)
class Bounds:
    """Limits set from the corner runs.

    The honest reading of state window_state lies between window_low_db and window_high_db, given at the two
    die temperatures of window_temp_k and taken as linear in between. window_margin_db widens that window
    for the spread between parts that the corners do not cover.
    """

    condition_max: float
    residual_corner_db: float
    window_state: int
    window_temp_k: tuple
    window_low_db: tuple
    window_high_db: tuple
    window_margin_db: float

    def window(self, temp_k):
        """Lowest and highest honest reading of the window state at this die temperature, before margins."""
        (cold, hot), (low_cold, low_hot), (high_cold, high_hot) = self.window_temp_k, self.window_low_db, self.window_high_db
        share = (temp_k - cold) / (hot - cold)
        return low_cold + share * (low_hot - low_cold), high_cold + share * (high_hot - high_cold)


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
        if key == "window_state":
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ExtractionError(f"{path}: 'window_state' must be a state number")
            values[key] = value
            continue
        items = value if key in PAIR_KEYS else [value]
        if key in PAIR_KEYS and not (isinstance(value, list) and len(value) == 2):
            raise ExtractionError(f"{path}: '{key}' must be a list of two numbers")
        for item in items:
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ExtractionError(f"{path}: '{key}' must hold finite numbers")
        values[key] = tuple(float(item) for item in value) if key in PAIR_KEYS else float(value)
    unknown = sorted(set(data) - set(BOUND_KEYS))
    if unknown:
        raise ExtractionError(f"{path}: unknown key '{unknown[0]}'")

    bounds = Bounds(**values)
    if not bounds.window_temp_k[0] < bounds.window_temp_k[1]:
        raise ExtractionError(f"{path}: window_temp_k must rise")
    if not all(low < high for low, high in zip(bounds.window_low_db, bounds.window_high_db)):
        raise ExtractionError(f"{path}: window_low_db must lie below window_high_db")
    if not (bounds.condition_max > 1 and bounds.residual_corner_db >= 0 and bounds.window_margin_db >= 0):
        raise ExtractionError(f"{path}: condition_max must exceed 1, and residual_corner_db and window_margin_db "
                              "must not be negative")
    return bounds

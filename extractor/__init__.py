"""Noise parameters of the BLANS core from the tester's NF in the six source states."""

from extractor.errors import ExtractionError
from extractor.fit import DEFAULT_SCATTER_DB, NoiseParameters, extract
from extractor.readings import Readings, read_readings
from extractor.tables import Bounds, SourceState, read_bounds, read_tables

__all__ = [
    "Bounds",
    "DEFAULT_SCATTER_DB",
    "ExtractionError",
    "NoiseParameters",
    "Readings",
    "SourceState",
    "extract",
    "read_bounds",
    "read_readings",
    "read_tables",
]

"""The tester's readings: NF in dB for each state and the die temperature in kelvin."""

from typing import NamedTuple

from extractor.csvfile import parse_number, parse_state, read_rows
from extractor.errors import ExtractionError

READING_COLUMNS = ("state", "nf_db", "temp_k")


class Readings(NamedTuple):
    nf_db_by_state: dict
    temp_k: float


def read_readings(path):
    nf_db_by_state = {}
    temps = set()
    for number, row in read_rows(path, READING_COLUMNS):
        where = f"{path} line {number}"
        state = parse_state(row["state"], where)
        if state in nf_db_by_state:
            raise ExtractionError(f"{where}: state {state} repeated")
        nf_db_by_state[state] = parse_number(row["nf_db"], where)
        temps.add(parse_number(row["temp_k"], where))
    if len(temps) != 1:
        raise ExtractionError(f"{path}: temp_k differs between rows")
    return Readings(nf_db_by_state, temps.pop())

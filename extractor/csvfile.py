"""Strict reading of the small CSV files that the extractor takes."""

import csv
import math
import re

from extractor.errors import ExtractionError


def read_rows(path, columns):
    """Return (line number, {column: text}) for each data row of a CSV with exactly these columns."""
    try:
        with open(path, newline="") as handle:
            lines = list(enumerate(handle, start=1))
    except OSError as error:
        raise ExtractionError(f"cannot read {path}: {error.strerror}") from None

    # Comment and blank lines are skipped but keep their line numbers for messages.
    kept = [(number, text) for number, text in lines if text.strip() and not text.lstrip().startswith("#")]
    if not kept:
        raise ExtractionError(f"{path}: no header line")

    header_number, header_text = kept[0]
    header = [name.strip() for name in next(csv.reader([header_text]))]
    check_header(path, header, columns)

    rows = []
    for number, text in kept[1:]:
        fields = [field.strip() for field in next(csv.reader([text]))]
        if len(fields) != len(header):
            raise ExtractionError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    if not rows:
        raise ExtractionError(f"{path}: no data rows")
    return rows


def check_header(path, header, columns):
    for name in header:
        if name in columns:
            continue
        # A bare name such as nf or temp is a column without its unit.
        with_unit = [column for column in columns if column.startswith(name + "_")]
        if with_unit:
            raise ExtractionError(f"{path}: column '{name}' has no unit, expected '{with_unit[0]}'")
        raise ExtractionError(f"{path}: unknown column '{name}'")
    for column in columns:
        count = header.count(column)
        if count == 0:
            raise ExtractionError(f"{path}: missing column '{column}'")
        if count > 1:
            raise ExtractionError(f"{path}: column '{column}' appears {count} times")


def parse_state(text, where):
    if not re.fullmatch(r"[0-9]+", text):
        raise ExtractionError(f"{where}: state '{text}' is not a whole number")
    return int(text)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ExtractionError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{where}: '{text}' is not a finite number")
    return value

"""Refusal raised for every input the extractor will not turn into parameters."""


class ExtractionError(Exception):
    pass

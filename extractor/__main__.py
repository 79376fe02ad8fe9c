"""Command line: python3 -m extractor READINGS.csv --tables TABLES.csv --bounds BOUNDS.toml [--scatter DB]"""

import argparse
import cmath
import math
import sys

from extractor.errors import ExtractionError
from extractor.fit import DEFAULT_SCATTER_DB, extract
from extractor.readings import read_readings
from extractor.tables import read_bounds, read_tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m extractor", description="Extract Fmin, Rn, Gopt and Bopt.")
    parser.add_argument("readings", help="tester readings CSV with columns state,nf_db,temp_k")
    parser.add_argument("--tables", required=True, help="bank tables CSV with columns state,gs_s,bs_s,ga,df_buffer")
    parser.add_argument("--bounds", required=True, help="bounds TOML")
    parser.add_argument("--scatter", type=float, default=DEFAULT_SCATTER_DB,
                        help=f"the tester's RMS reading scatter in dB (default {DEFAULT_SCATTER_DB})")
    arguments = parser.parse_args(argv)

    try:
        tables = read_tables(arguments.tables)
        bounds = read_bounds(arguments.bounds)
        readings = read_readings(arguments.readings)
        result = extract(readings.nf_db_by_state, readings.temp_k, tables, bounds, scatter_db=arguments.scatter)
    except ExtractionError as error:
        print(f"extractor: refused: {error}", file=sys.stderr)
        return 1

    gamma = result.gamma_opt
    print(f"fmin_db = {result.fmin_db:.4f}")
    print(f"rn_ohm = {result.rn:.4f}")
    print(f"gopt_ms = {result.gopt * 1e3:.4f}")
    print(f"bopt_ms = {result.bopt * 1e3:.4f}")
    print(f"gamma_opt_mag = {abs(gamma):.4f}")
    print(f"gamma_opt_deg = {math.degrees(cmath.phase(gamma)):.3f}")
    print(f"residual_db = {result.residual_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

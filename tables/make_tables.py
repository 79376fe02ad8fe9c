#!/usr/bin/env python3
"""Write the extractor's tables for the committed bank: typical.csv at tt and bounds.toml from the four corners."""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import bank_select  # noqa: E402

# Left above the worst corner residual for the tester's own reading scatter, in dB
READING_SCATTER_DB = 0.03
# Step window around the corner steps
STEP_MARGIN_LOW = 0.9
STEP_MARGIN_HIGH = 1.1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build/bank/tables"), help="run folder for decks and logs")
    args = parser.parse_args()
    folder = Path(args.folder)

    banks = [bank_select.Bank("bank", 0)]
    runs = {corner: bank_select.run_corner(corner, banks, folder) for corner in bank_select.CORNERS}

    # Typical table
    typical = bank_select.table_rows(runs["tt"][0]["bank"])
    lines = ["# Generated at tt by tables/make_tables.py from schematic runs of cells/bank.sp and cells/test_buffer.sp.",
             "# Ys = gs_s + j bs_s at the core plane toward the 50 ohm port (S), ga linear, df_buffer linear F at the core plane.",
             "state,gs_s,bs_s,ga,df_buffer"]
    for state, row in typical.items():
        for value in (row.gs, row.bs, row.ga, row.df_buffer):
            if not math.isfinite(value):
                raise SystemExit(f"make_tables: state {state} has a value that is not finite")
        lines.append(f"{state},{row.gs:.6e},{row.bs:.6e},{row.ga:.6f},{row.df_buffer:.6f}")
    (ROOT / "tables/typical.csv").write_text("\n".join(lines) + "\n")

    # Corner scores of the committed bank
    scores = {}
    for corner, (data, core) in runs.items():
        scores[corner] = bank_select.score(data["bank"], typical, core, bank_select.CORNERS[corner][4] + 273.15)
        if not math.isfinite(scores[corner].residual_db):
            raise SystemExit(f"make_tables: the extractor refused the synthetic readings at {corner}")
    steps = [s.step_db for s in scores.values()]
    step_min = STEP_MARGIN_LOW * min(steps)
    step_max = STEP_MARGIN_HIGH * max(steps)
    # Linear F read as dB must fall outside the window; say plainly at which corners it does not.
    inside = [corner for corner, s in scores.items() if step_min <= s.misread_step_db <= step_max]
    condition = bank_select.condition(typical)
    residual = max(s.residual_db for s in scores.values())
    worst = max(scores, key=lambda corner: scores[corner].residual_db)

    run = "tables/make_tables.py on the committed bank"
    bounds = [
        f"# twice the design-matrix condition number of tables/typical.csv ({condition:.2f}), {run}",
        f"condition_max = {2 * condition:.2f}",
        f"# worst corner residual ({residual:.4f} dB at {worst}) plus {READING_SCATTER_DB} dB of reading scatter, {run}",
        f"residual_max_db = {residual + READING_SCATTER_DB:.4f}",
        f"# {STEP_MARGIN_LOW} times the smallest corner step ({min(steps):.3f} dB), {run}",
        f"step_min_db = {step_min:.4f}",
        f"# {STEP_MARGIN_HIGH} times the largest corner step ({max(steps):.3f} dB), {run}",
        f"step_max_db = {step_max:.4f}",
    ]
    if inside:
        bounds.append(f"# Linear F read as dB falls inside the step window at {', '.join(inside)}, so the step check misses it there.")
    (ROOT / "tables/bounds.toml").write_text("\n".join(bounds) + "\n")

    for corner, s in scores.items():
        print(f"{corner}: fmin_error_db = {s.fmin_error_db:.4f}, gamma_opt_error = {s.gamma_error:.4f}, "
              f"residual_db = {s.residual_db:.5f}, step_db = {s.step_db:.4f}, misread_step_db = {s.misread_step_db:.4f}")
    print((ROOT / "tables/typical.csv").read_text() + (ROOT / "tables/bounds.toml").read_text(), end="")


if __name__ == "__main__":
    main()

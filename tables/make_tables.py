#!/usr/bin/env python3
"""Write the extractor's tables for cells/bank.sp: typical.csv at tt and bounds.toml from the corner runs."""

import argparse
import itertools
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tables"))

import bank_select  # noqa: E402
from benches import noise_grid  # noqa: E402
from extractor import ExtractionError, fit  # noqa: E402
from extractor.tables import Bounds  # noqa: E402

# Allowance on the reading window for the spread between parts, which the corner runs do not hold:
# three times the widest spread of a state's reading over the extract bench's ten mismatch samples at tt
# (0.045 dB RMS, state 5, extracted core and bank).
WINDOW_MARGIN_DB = 0.15
# Misread input must fall at least this far outside the honest window
MISREAD_GAP_DB = 0.25
# RC extraction of the drawn blocks, where make rc-record (layout/rc_record.py) leaves it
RC_NETLISTS = {name: ROOT / "build" / "rc_record" / name / "netlists" / f"{name}.spice" for name in noise_grid.DRAWN}
RC_FOLDER = ROOT / "build" / "rc_record" / "extracted"


def window_corners(corners):
    """Slow and fast at both ends of the locked temperatures and supplies, with their passive corners."""
    passives = {c.process: (c.res, c.cap) for c in corners if c.process != "tt"}
    temps = sorted({min(c.temp for c in corners), max(c.temp for c in corners)})
    supplies = sorted({min(c.vdd for c in corners), max(c.vdd for c in corners)})
    runs = []
    for (process, (res, cap)), temp, vdd in itertools.product(sorted(passives.items()), temps, supplies):
        runs.append(noise_grid.Corner(f"{process}_{temp:g}C_{vdd:g}V", process, vdd, temp, res, cap))
    return runs


def rc_netlists():
    """The RC netlists of the drawn blocks, checked against the layouts and copied into a folder of their own."""
    RC_FOLDER.mkdir(parents=True, exist_ok=True)
    for name, path in RC_NETLISTS.items():
        gds = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"make_tables: {path.relative_to(ROOT)} is missing; run make rc-record")
        if not gds.is_file():
            raise SystemExit(f"make_tables: {gds.relative_to(ROOT)} is missing; run make layout")
        if path.stat().st_mtime < gds.stat().st_mtime:
            raise SystemExit(f"make_tables: {path.relative_to(ROOT)} is older than {gds.relative_to(ROOT)}; "
                             "run make rc-record")
        lines = path.read_text().splitlines()
        start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} ")), None)
        if start is None:
            raise SystemExit(f"make_tables: {path.relative_to(ROOT)} has no subcircuit {name}")
        body = itertools.takewhile(lambda line: not line.lower().startswith(".ends"), lines[start + 1:])
        if not any(line[:1] in "Rr" for line in body):
            raise SystemExit(f"make_tables: {path.relative_to(ROOT)} has no wire resistors in {name}")
        shutil.copy2(path, RC_FOLDER / f"{name}.spice")
    return RC_FOLDER


def run(corners, bank_text, folder, extracted, extracted_folder):
    """States, buffer terms and core parameters of the committed bank at each corner."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        states = {c.name: pool.submit(bank_select.bank_states, c, bank_text, "bank", folder / c.name, extracted,
                                      extracted_folder)
                  for c in corners}
        grids = {c.name: pool.submit(bank_select.core_parameters, c, folder / c.name / "grid", extracted,
                                     extracted_folder)
                 for c in corners}
        data = {name: job.result() for name, job in states.items()}
        buffers = [pool.submit(bank_select.buffer_terms, c, {"bank": data[c.name]}, folder / c.name, extracted,
                               extracted_folder)
                   for c in corners]
        cores = {name: job.result() for name, job in grids.items()}
        for job in buffers:
            job.result()
    return data, cores


def readings_csv(nf_db, temp_k, first_line):
    lines = [first_line, "state,nf_db,temp_k"]
    lines += [f"{state},{value:.6f},{temp_k:.2f}" for state, value in sorted(nf_db.items())]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder for decks and logs (default build/bank/tables, "
                        "or build/rc_record/tables with --rc)")
    parser.add_argument("--test-cases", action="store_true",
                        help="also write the corner readings, tables and bounds into tests/cases")
    parser.add_argument("--extracted", nargs="*", choices=noise_grid.DRAWN, metavar="CELL",
                        help="simulate these drawn cells (default: lna_core and bank) from build/extracted")
    parser.add_argument("--rc", action="store_true",
                        help="simulate the drawn core and bank from their RC extraction under build/rc_record "
                        "and write tables/rc")
    args = parser.parse_args()
    if args.rc and (args.extracted is not None or args.test_cases):
        parser.error("--rc takes both drawn cells from the RC extraction, and makes no test cases")
    folder = Path(args.folder or ROOT / ("build/rc_record/tables" if args.rc else "build/bank/tables"))
    extracted = tuple(noise_grid.DRAWN if args.extracted == [] or args.rc else args.extracted or ())
    extracted_folder = rc_netlists() if args.rc else noise_grid.EXTRACTED
    out = ROOT / "tables" / ("rc" if args.rc else "")
    out.mkdir(exist_ok=True)
    table_name = (out / "typical.csv").relative_to(ROOT)

    # The drawn bank, or the committed candidate with its wire-load estimates
    if "bank" in extracted:
        bank_text = bank_select.cells_text(("bank",), extracted, extracted_folder)
    else:
        bank_text = bank_select.committed(bank_select.candidates()).netlist(estimates=True)
    if args.rc:
        source = (" and ".join(str(RC_NETLISTS[name].relative_to(ROOT)) for name in extracted)
                  + " (RC extraction of the layout, wire resistance and capacitance)")
    elif extracted:
        source = " and ".join(f"build/extracted/{name}.spice" for name in extracted) + " (extracted layout)"
    else:
        source = "schematics with wire-load estimates"
    locked = list(noise_grid.read_corners().values())
    extra = [c for c in window_corners(locked)
             if (c.process, c.temp, c.vdd) not in {(k.process, k.temp, k.vdd) for k in locked}]
    data, cores = run(locked + extra, bank_text, folder, extracted, extracted_folder)

    # Typical table
    typical = bank_select.table_rows(data["tt"])
    if args.rc:
        command = "tables/make_tables.py --rc"
    else:
        command = "tables/make_tables.py" + (" --extracted " + " ".join(extracted) if extracted else "")
    lines = [f"# Generated at tt by {command} from {source}, with the other cells' schematics.",
             "# Ys = gs_s + j bs_s at the core plane toward the 50 ohm port (S), ga linear, df_buffer linear F at the core plane.",
             "state,gs_s,bs_s,ga,df_buffer"]
    for state, row in typical.items():
        for value in (row.gs, row.bs, row.ga, row.df_buffer):
            if not math.isfinite(value):
                raise SystemExit(f"make_tables: state {state} has a value that is not finite")
        lines.append(f"{state},{row.gs:.6e},{row.bs:.6e},{row.ga:.6f},{row.df_buffer:.6f}")
    typical_text = "\n".join(lines) + "\n"

    # Corner residuals with the typical tables, no window and no residual bound
    readings = {c.name: bank_select.readings(data[c.name], cores[c.name], c.temp_k) for c in locked + extra}
    residuals = {}
    for c in locked:
        try:
            result = fit.extract(readings[c.name], c.temp_k, typical, bank_select.open_bounds(math.inf))
        except ExtractionError as error:
            raise SystemExit(f"make_tables: the extractor refused the corner readings at {c.name}: {error}")
        residuals[c.name] = result.residual_db
        print(f"{c.name}: fmin_error_db = {result.fmin_db - 10 * math.log10(cores[c.name]['fmin']):+.4f}, "
              f"gamma_opt_error = {abs(result.gamma_opt - bank_select.gamma(cores[c.name]['yopt'])):.4f}, "
              f"rn_error = {100 * (result.rn / cores[c.name]['rn'] - 1):+.1f}%, residual_db = {result.residual_db:.5f}")
    worst = max(residuals, key=residuals.get)

    # Reading window: honest range at the cold and hot ends over slow and fast at both supplies, for each state
    temps = sorted({c.temp for c in extra + locked if c.process != "tt"})
    cold, hot = temps[0], temps[-1]
    window_temp_k = (cold + 273.15, hot + 273.15)
    condition_max = 2 * fit.condition_number(typical)
    for c in locked + extra:
        print(f"{c.name}: readings " + " ".join(f"{readings[c.name][s]:.4f}" for s in sorted(readings[c.name])) + " dB")
    choices = {}
    for state in sorted(typical):
        ends = {}
        for temp in (cold, hot):
            values = [readings[c.name][state] for c in locked + extra if c.temp == temp and c.process != "tt"]
            ends[temp] = (min(values), max(values))
        bounds = Bounds(condition_max=condition_max, residual_corner_db=residuals[worst], window_state=state,
                        window_temp_k=window_temp_k, window_low_db=(ends[cold][0], ends[hot][0]),
                        window_high_db=(ends[cold][1], ends[hot][1]), window_margin_db=WINDOW_MARGIN_DB)

        # Misread input with the default scatter: linear F typed as dB, and dB read as linear F
        gaps = []
        for temp in (cold, hot):
            low, high = fit.window_db(bounds, temp + 273.15, fit.DEFAULT_SCATTER_DB)
            gaps += [low - 10 ** (ends[temp][1] / 10), 10 * math.log10(ends[temp][0]) - high]
        choices[state] = (min(gaps), bounds)
        print(f"state {state}: misread input lies {min(gaps):.3f} dB or more outside its window")

    # The window goes on the state that keeps misread input furthest outside it.
    state = max(choices, key=lambda s: choices[s][0])
    gap, bounds = choices[state]
    if gap < MISREAD_GAP_DB:
        raise SystemExit(f"make_tables: misread input lies only {gap:.3f} dB outside the best window, of state {state}")

    run_note = f"{command} from {source}"
    text = [
        f"# Generated by {run_note}.",
        f"# Twice the design-matrix condition number of {table_name} ({condition_max / 2:.2f})",
        f"condition_max = {condition_max:.2f}",
        f"# Worst corner residual with the typical tables ({residuals[worst]:.5f} dB RMS at {worst}); the extractor adds",
        "# the stated reading scatter's share.",
        f"residual_corner_db = {residuals[worst]:.5f}",
        "# Honest reading of the window state at the cold and hot ends (slow and fast, both supplies), on the state",
        f"# that keeps misread input furthest outside, {gap:.2f} dB or more with 0.05 dB of scatter.",
        f"window_state = {state}",
        f"window_temp_k = [{window_temp_k[0]:.2f}, {window_temp_k[1]:.2f}]",
        f"window_low_db = [{bounds.window_low_db[0]:.4f}, {bounds.window_low_db[1]:.4f}]",
        f"window_high_db = [{bounds.window_high_db[0]:.4f}, {bounds.window_high_db[1]:.4f}]",
        "# Spread between parts beyond the corners",
        f"window_margin_db = {WINDOW_MARGIN_DB}",
    ]
    bounds_text = "\n".join(text) + "\n"
    (out / "typical.csv").write_text(typical_text)
    (out / "bounds.toml").write_text(bounds_text)
    print(typical_text + bounds_text, end="")

    if args.test_cases:
        cases = ROOT / "tests" / "cases"
        first = "# Generated by tables/make_tables.py --test-cases"
        (cases / "corner_tables.csv").write_text(typical_text.replace(
            "# Generated at tt by tables/make_tables.py", f"{first}, a copy of tables/typical.csv made", 1))
        (cases / "corner_bounds.toml").write_text(bounds_text.replace(f"# Generated by {run_note}.",
                                                                      f"{first}, a copy of tables/bounds.toml.", 1))
        truth = [f"{first}: the core's noise parameters from each corner's grid", "corner,fmin_db,rn_ohm,gopt_s,bopt_s"]
        for c in locked:
            (cases / f"corner_readings_{c.name}.csv").write_text(readings_csv(
                readings[c.name], c.temp_k, f"{first}: simulated readings without scatter at {c.name}"))
            core = cores[c.name]
            truth.append(f"{c.name},{10 * math.log10(core['fmin']):.6f},{core['rn']:.6f},"
                         f"{core['yopt'].real:.6e},{core['yopt'].imag:.6e}")
        (cases / "corner_truth.csv").write_text("\n".join(truth) + "\n")


if __name__ == "__main__":
    main()

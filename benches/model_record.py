"""BLANS model record: the extraction over 2.36 to 2.5 GHz on the model's tester readings, against the core's grid."""

import argparse
import cmath
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from benches import noise_grid  # noqa: E402
from extractor import ExtractionError, fit, scatter, tables  # noqa: E402
from model.parameters import BOLTZMANN, T0  # noqa: E402

LOW, HIGH, STEP = 2.36e9, 2.5e9, 10e6
POINTS = round((HIGH - LOW) / STEP) + 1
SCATTER_DB = 0.05
DRAWS = 400
SEED = 1
STATES = range(6)

READING_CASE = """alterparam test=1
alterparam state={state}
reset
noise v(testout) vsource lin {points} {low:g} {high:g}
setplot previous
let reading = 10*log10(1 + inoise_spectrum^2/source_noise)
echo "reading {state} $&reading"
echo "frequencies {state} $&frequency"
"""

GRID_DECK = """* BLANS model record: the core's noise parameters over the band, source grid at the core plane
{circuit}
.control
set num_threads=1
set resistances = ( {resistances} )
set capacitances = ( {capacitances} )
foreach point {indices}
  alter rsource = $resistances[$point]
  alter cseries = $capacitances[$point]
  noise v(rfout) vsource lin {points} {low:g} {high:g}
  setplot previous
  let density = inoise_spectrum
  echo "grid_point $point $&density"
  destroy all
end
.endc
.end
"""


def frequencies():
    return [LOW + STEP * n for n in range(POINTS)]


def vector(text, what):
    try:
        values = [float(value) for value in text.split()]
    except ValueError:
        raise bench.BenchError(f"{what}: unreadable values {text!r}") from None
    if len(values) != POINTS or not all(math.isfinite(value) for value in values):
        raise bench.BenchError(f"{what}: expected {POINTS} finite values, read {len(values)}")
    return values


def model_readings(corner, run, folder):
    """NF at TESTOUT of the six states over the band, from the model with this corner's card."""
    environment = bench.compile_model(folder)
    circuit = bench.MODEL_CIRCUIT.format(vdd=corner.vdd, temp=corner.temp, name=bench.MODEL_NAME,
                                         card=run / "model" / "blans_model.inc")
    runs = "".join(READING_CASE.format(state=state, points=POINTS, low=LOW, high=HIGH) for state in STATES)
    log = bench.run_ngspice(bench.fixture_deck(circuit, runs), folder, "readings", environment)
    readings = {}
    for state in STATES:
        found = re.findall(rf'(?m)^"?reading {state} ([^"\n]*)"?$', log)
        swept = re.findall(rf'(?m)^"?frequencies {state} ([^"\n]*)"?$', log)
        if len(found) != 1 or len(swept) != 1:
            raise bench.BenchError(f"{corner.name}: no single reading of state {state}")
        for got, wanted in zip(vector(swept[0], f"frequencies of state {state}"), frequencies()):
            if abs(got - wanted) > 1:
                raise bench.BenchError(f"{corner.name}: state {state} ran at {got:g} Hz in place of {wanted:g} Hz")
        readings[state] = vector(found[0], f"reading of state {state}")
    return readings


def truth(corner, run, folder):
    """Noise parameters of the core at the core plane at each frequency, from the 7 by 7 grid."""
    impedances, inductance, capacitances = noise_grid.sources(noise_grid.grid())
    text = GRID_DECK.format(circuit=noise_grid.circuit(run / "header.spice", run / "cells.spice", inductance),
                            points=POINTS, low=LOW, high=HIGH,
                            resistances=" ".join(f"{z.real:.9g}" for z in impedances),
                            capacitances=" ".join(f"{c:.9g}" for c in capacitances),
                            indices=" ".join(str(n + 1) for n in range(len(impedances))))
    log = bench.run_ngspice(text, folder, "grid", noise_grid.environment(folder))
    densities = {}
    for match in re.finditer(r'(?m)^"?grid_point (\d+) ([^"\n]*)"?$', log):
        densities[int(match[1])] = vector(match[2], f"grid point {match[1]}")
    results = []
    for index, frequency in enumerate(frequencies()):
        omega = 2 * math.pi * frequency
        admittances, factors = [], []
        for n, (z, c) in enumerate(zip(impedances, capacitances), start=1):
            if n not in densities:
                raise bench.BenchError(f"{corner.name}: grid point {n} gave no numbers")
            admittances.append(1 / (z.real + 1j * (omega * inductance - 1 / (omega * c))))
            factors.append(1 + densities[n][index] ** 2 / (4 * BOLTZMANN * T0 * z.real))
        results.append(noise_grid.fit(admittances, factors))
    return results


def record(corner_name, runs, out):
    corner = noise_grid.read_corners()[corner_name]
    run = Path(runs).resolve() / corner_name
    for needed in ("header.spice", "cells.spice", "model/blans_model.inc"):
        if not (run / needed).is_file():
            raise bench.BenchError(f"{run / needed} is missing; run the model bench at {corner_name} first")
    folder = Path(out).resolve() / corner_name
    readings = model_readings(corner, run, folder)
    reference = truth(corner, run, folder)
    table = tables.read_tables(ROOT / "tables/typical.csv")
    bounds = tables.read_bounds(ROOT / "tables/bounds.toml")

    rows = []
    for index, frequency in enumerate(frequencies()):
        at_frequency = {state: readings[state][index] for state in STATES}
        expected = reference[index]
        expected_gamma = cmath.rect(expected["gamma_opt_mag"], math.radians(expected["gamma_opt_deg"]))
        row = {"frequency_ghz": frequency / 1e9, "reference_fmin_db": expected["fmin_db"],
               "reference_gamma_opt_mag": expected["gamma_opt_mag"], "reference_gamma_opt_deg": expected["gamma_opt_deg"]}
        try:
            result = fit.extract(at_frequency, corner.temp_k, table, bounds)
            row |= {"extracted_fmin_db": result.fmin_db, "fmin_error_db": abs(result.fmin_db - expected["fmin_db"]),
                    "gamma_opt_error": abs(result.gamma_opt - expected_gamma), "refused": ""}
        except ExtractionError as error:
            row |= {"extracted_fmin_db": math.nan, "fmin_error_db": math.nan, "gamma_opt_error": math.nan,
                    "refused": str(error).replace(",", ";")}
        spread = scatter.errors(at_frequency, corner.temp_k, table, bounds, expected["fmin_db"], expected_gamma,
                                SCATTER_DB, draws=DRAWS, seed=SEED)
        row |= {"rms_fmin_error_db": spread.rms_fmin_db, "rms_gamma_opt_error": spread.rms_gamma,
                "refused_pct": 100 * spread.refused}
        rows.append(row)

    columns = list(rows[0])
    with open(folder / "record.csv", "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[key]:.5f}" if isinstance(row[key], float) else str(row[key])
                                  for key in columns) + "\n")
    return rows


def summary(corner_name, rows):
    def worst(key):
        values = [row[key] for row in rows]
        return max(values, key=lambda value: -1 if math.isnan(value) else value)

    refused = sum(1 for row in rows if row["refused"])
    middle = next(row for row in rows if abs(row["frequency_ghz"] - 2.44) < 1e-6)
    return (f"{corner_name}: over {len(rows)} frequencies, worst Fmin error {worst('fmin_error_db'):.4f} dB, "
            f"Gamma_opt error {worst('gamma_opt_error'):.4f}, RMS Fmin error {worst('rms_fmin_error_db'):.4f} dB, "
            f"RMS Gamma_opt error {worst('rms_gamma_opt_error'):.4f}, refused {worst('refused_pct'):.2f}% of draws, "
            f"{refused} frequencies refused without scatter; at 2.44 GHz {middle['fmin_error_db']:.4f} dB, "
            f"{middle['gamma_opt_error']:.4f}, {middle['rms_fmin_error_db']:.4f} dB, {middle['rms_gamma_opt_error']:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="the model bench's run folders, one for each corner")
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--out", required=True, help="where the decks, logs and record.csv of each corner go")
    parser.add_argument("-j", type=int, default=1, help="corners at once, one ngspice thread each")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            results = list(pool.map(lambda name: record(name, args.runs, args.out), corners))
    except (bench.BenchError, noise_grid.GridError, ExtractionError, OSError, KeyError) as error:
        sys.exit(f"model_record: {error}")
    for name, rows in zip(corners, results):
        print(summary(name, rows))
        for row in rows:
            print(f"  {row['frequency_ghz']:.2f} GHz: Fmin {row['reference_fmin_db']:.3f} dB, "
                  f"error {row['fmin_error_db']:.4f} dB, Gamma_opt error {row['gamma_opt_error']:.4f}, "
                  f"RMS {row['rms_fmin_error_db']:.4f} dB and {row['rms_gamma_opt_error']:.4f}, "
                  f"refused {row['refused_pct']:.2f}% {row['refused']}")


if __name__ == "__main__":
    main()

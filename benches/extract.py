"""BLANS extract: the reference grid on the core, six tester readings on the whole circuit, the extractor, and the errors."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tables"))

import bank_select  # noqa: E402
from benches import noise_grid  # noqa: E402
from extractor import ExtractionError, fit, hull, scatter, tables  # noqa: E402

STATES = range(6)
BOLTZMANN = 1.380649e-23
# Seeded scatter on the six simulated readings: the production tester's 0.05 dB, and 0.02 dB for comparison
SCATTERS_DB = (0.05, 0.02)
DRAWS = 400
SEED = 1
CORE_SHIFT_MAX = 0.002

# The source resistor is noiseless and its 290 K noise is added in the NF, because ngspice 45 reads a
# resistor's temp as an offset from 27 C (temp=16.85 gives 317 K at every corner).
READINGS_DECK = """* BLANS tester readings: NF at TESTOUT in each source state
.include {header}
.include {netlist}
.include {root}/cells/blans.sp
.include {root}/benches/fixture.inc
.include {root}/benches/logic_inputs.inc
.param test=1 state=0
Vsource source 0 dc 0 ac 1
Rsource source package 50 noisy=0
Rtester testout 0 50 noisy=0
.control
let source_noise = 4*{boltzmann}*290*50
op
let core_source_mv = v(xdut.xamplifier.source)*1e3
print core_source_mv
{loop}
.endc
.end
"""

STATE_RUN = """alterparam state={state}
reset
noise v(testout) vsource lin 1 2.44e9 2.44e9
let nf_test_{state} = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_test_{state}
noise v(rfout) vsource lin 1 2.44e9 2.44e9
let nf_out_{state} = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_out_{state}
"""


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise SystemExit(f"extract: ngspice failed in {folder}, see run.log")
    return log


def printed(log, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if len(values) != 1:
        raise SystemExit(f"extract: expected one value of {name}, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise SystemExit(f"extract: {name} is not finite")
    return value


def tester_readings(header, netlist, folder):
    """NF at TESTOUT (what the tester reads) and at RFOUT for each state, in one ngspice session, and the core's
    DC voltage on Ls."""
    loop = "".join(STATE_RUN.format(state=state) for state in STATES)
    log = run_ngspice(READINGS_DECK.format(header=header, netlist=netlist, root=ROOT, boltzmann=BOLTZMANN, loop=loop), folder)
    return ({state: printed(log, f"nf_test_{state}") for state in STATES},
            {state: printed(log, f"nf_out_{state}") for state in STATES},
            printed(log, "core_source_mv"))


def source_states(header, netlist, folder):
    """Ys at the core plane and Ga of each state on this run's bank, with the pad and wires of cells/blans.sp."""
    sources = f".include {netlist}\n.include {ROOT}/cells/blans.sp\n"
    return bank_select.states_from(Path(header).read_text(), sources, folder, "states")


def write_smith(path, gammas, readings, reference_gamma, reference_fmin_db, result, grid_path):
    """Gamma_s of the states, the reference and extracted Gamma_opt and the grid's points, for the datasheet."""
    rows = [("state", state, gammas[state], readings[state]) for state in STATES]
    rows.append(("reference", 0, reference_gamma, reference_fmin_db))
    rows.append(("extracted", 0, result.gamma_opt, result.fmin_db))
    with open(grid_path) as grid:
        lines = grid.read().split()
    if not lines or lines[0] != "gs_ms,bs_ms,nf_db":
        raise SystemExit(f"extract: {grid_path} has no header")
    for index, line in enumerate(lines[1:], start=1):
        gs_ms, bs_ms, nf_db = (float(value) for value in line.split(","))
        rows.append(("grid", index, bank_select.gamma(complex(gs_ms, bs_ms) * 1e-3), nf_db))
    with open(path, "w") as table:
        table.write("kind,index,gamma_real,gamma_imag,nf_db\n")
        for kind, index, point, nf_db in rows:
            table.write(f"{kind},{index},{point.real:.6f},{point.imag:.6f},{nf_db:.5f}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="tables",
                        help="folder of typical.csv and bounds.toml, from the project's root (default tables)")
    tables_folder = ROOT / parser.parse_args().tables
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    try:
        reference = noise_grid.noise_parameters(header, netlist, folder / "grid")
    except noise_grid.GridError as error:
        raise SystemExit(f"extract: the reference grid failed: {error}")
    reference_gamma = cmath.rect(reference["gamma_opt_mag"], math.radians(reference["gamma_opt_deg"]))
    at_testout, at_rfout, core_source_mv = tester_readings(header, netlist, folder / "states")
    # Under mismatch the two sessions must hold the same draw of the core. Test mode's supply drop alone
    # moves the voltage on Ls by about 0.02%, and another draw by 0.5% or more.
    core_shift = abs(core_source_mv / reference["core_source_mv"] - 1)
    print(f"core_source_shift_pct = {100 * core_shift:.4f}")
    if core_shift > CORE_SHIFT_MAX:
        raise SystemExit(f"extract: the core's DC voltage on Ls differs by {100 * core_shift:.3f}% between the grid "
                         "and the readings, so they do not see the same mismatch draw")
    states = source_states(header, netlist, folder / "network")

    table = tables.read_tables(tables_folder / "typical.csv")
    bounds = tables.read_bounds(tables_folder / "bounds.toml")
    try:
        result = fit.extract(at_testout, temp_k, table, bounds)
    except ExtractionError as error:
        raise SystemExit(f"extract: the extractor refused the readings: {error}")

    # The buffer's term at the core plane, with the typical table's gain, against what .noise gives.
    buffer_terms = []
    for state in STATES:
        gain = table[state].ga
        buffer_terms.append((10 ** (at_testout[state] / 10) - 10 ** (at_rfout[state] / 10)) * gain)
        print(f"nf_db_state{state} = {at_testout[state]:.5f}")
        print(f"buffer_term_state{state} = {buffer_terms[-1]:.5f}")
        print(f"buffer_table_state{state} = {table[state].df_buffer:.5f}")
    print(f"buffer_term_max = {max(buffer_terms):.5f}")

    # Where the states lie at this corner
    gammas = [bank_select.gamma(states[state].ys) for state in STATES]
    for state in STATES:
        print(f"gamma_s_real_state{state} = {gammas[state].real:.5f}")
        print(f"gamma_s_imag_state{state} = {gammas[state].imag:.5f}")
    # This run's bank against the tables, which hold it at typical
    table_gammas = [bank_select.gamma(complex(table[state].gs, table[state].bs)) for state in STATES]
    print(f"table_gamma_difference = {max(abs(run - held) for run, held in zip(gammas, table_gammas)):.5f}")
    try:
        hull_margin = hull.margin(gammas, reference_gamma)
    except ValueError as error:
        raise SystemExit(f"extract: no hull of the states: {error}")

    print(f"reference_fmin_db = {reference['fmin_db']:.5f}")
    print(f"reference_rn_ohm = {reference['rn_ohm']:.4f}")
    print(f"reference_gopt_ms = {reference['gopt_ms']:.4f}")
    print(f"reference_bopt_ms = {reference['bopt_ms']:.4f}")
    print(f"reference_gamma_opt_mag = {reference['gamma_opt_mag']:.5f}")
    print(f"reference_gamma_opt_deg = {reference['gamma_opt_deg']:.3f}")
    print(f"extracted_fmin_db = {result.fmin_db:.5f}")
    print(f"extracted_rn_ohm = {result.rn:.4f}")
    print(f"extracted_gopt_ms = {result.gopt * 1e3:.4f}")
    print(f"extracted_bopt_ms = {result.bopt * 1e3:.4f}")
    print(f"extracted_gamma_opt_mag = {abs(result.gamma_opt):.5f}")
    print(f"extracted_gamma_opt_deg = {math.degrees(cmath.phase(result.gamma_opt)):.3f}")
    print(f"fit_residual_db = {result.residual_db:.5f}")
    print(f"through_distance = {abs(gammas[0] - reference_gamma):.5f}")
    print(f"hull_margin = {hull_margin:.5f}")
    print(f"fmin_error_db = {abs(result.fmin_db - reference['fmin_db']):.5f}")
    print(f"gamma_opt_error = {abs(result.gamma_opt - reference_gamma):.5f}")
    print(f"rn_error_pct = {100 * abs(result.rn / reference['rn_ohm'] - 1):.3f}")

    write_smith(folder / "smith.csv", gammas, at_testout, reference_gamma, reference["fmin_db"], result,
                folder / "grid" / "grid.csv")

    # Seeded scatter on the simulated readings, read with the default stated scatter
    for scatter_db in SCATTERS_DB:
        spread = scatter.errors(at_testout, temp_k, table, bounds, reference["fmin_db"], reference_gamma,
                                scatter_db, draws=DRAWS, seed=SEED)
        suffix = "" if scatter_db == fit.DEFAULT_SCATTER_DB else f"_{round(scatter_db * 1000):03d}"
        print(f"rms_fmin_error_db{suffix} = {spread.rms_fmin_db:.5f}")
        print(f"rms_gamma_opt_error{suffix} = {spread.rms_gamma:.5f}")
        print(f"refused_pct{suffix} = {100 * spread.refused:.3f}")


if __name__ == "__main__":
    main()

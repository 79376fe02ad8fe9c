"""BLANS model: the Verilog-A model's figures from the transistors at this corner, and the model against them."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_grid  # noqa: E402
from model import parameters  # noqa: E402
from model.parameters import BOLTZMANN, CASES, FREQUENCY, T0  # noqa: E402

OMEGA = 2 * math.pi * FREQUENCY
SOURCE_OHM = 50.0
BIAS_CURRENT = 100e-6
MODEL_NAME = "blans_model"

# Source grid at RFIN, the fixture's own source through the bondwire and six points around it
GRID_CENTRE = (complex(SOURCE_OHM + 0.1, OMEGA * 1e-9) - SOURCE_OHM) / (complex(SOURCE_OHM + 0.1, OMEGA * 1e-9) + SOURCE_OHM)
GRID_RADIUS = 0.3
GRID = [GRID_CENTRE] + [GRID_CENTRE + cmath.rect(GRID_RADIUS, math.radians(60 * n)) for n in range(6)]

# The through state, in normal and in test mode, is what the NF rows judge.
THROUGH = ("normal", "state0")
TEST_STATES = CASES[1:]


def case_settings(case):
    return (0, 0) if case == "normal" else (1, int(case.removeprefix("state")))


def fixture_deck(circuit, case_runs):
    return f"""* BLANS model bench: the fixture's source, each case's gains and NF
{circuit}
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/logic_inputs.inc

* The source and the tester's load are noiseless, so F = 1 + inoise^2/(4 k 290 K 50 ohm) as in benches/noise.sp.
Vsource source 0 dc 0 ac 1
Rsource source package {SOURCE_OHM:g} noisy=0
Rtester testout 0 50 noisy=0

.control
set num_threads=1
let source_noise = 4*{BOLTZMANN}*{T0:g}*{SOURCE_OHM:g}
op
let bias_voltage = v(ibias)
print bias_voltage
{case_runs}
.endc
.end
"""


FIXTURE_CASE = """alterparam test={test}
alterparam state={state}
reset
ac lin 1 {frequency:g} {frequency:g}
let rfin_real_{case} = real(v(rfin))
let rfin_imag_{case} = imag(v(rfin))
let current_real_{case} = real(i(lbond))
let current_imag_{case} = imag(i(lbond))
let rfout_real_{case} = real(v(rfout))
let rfout_imag_{case} = imag(v(rfout))
let testout_real_{case} = real(v(testout))
let testout_imag_{case} = imag(v(testout))
print rfin_real_{case}
print rfin_imag_{case}
print current_real_{case}
print current_imag_{case}
print rfout_real_{case}
print rfout_imag_{case}
print testout_real_{case}
print testout_imag_{case}
noise v(rfout) vsource lin 1 {frequency:g} {frequency:g}
let nf_rfout_{case} = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_rfout_{case}
"""

FIXTURE_TESTOUT = """noise v(testout) vsource lin 1 {frequency:g} {frequency:g}
let nf_testout_{case} = 10*log10(1 + inoise_spectrum^2/source_noise)
print nf_testout_{case}
"""


def grid_deck(circuit, inductance, resistances, capacitances, case_runs):
    return f"""* BLANS model bench: a grid of source admittances at RFIN, each case's NF at RFOUT
{circuit}
.include {ROOT}/benches/fixture.inc
.include {ROOT}/benches/logic_inputs.inc

* The grid source drives RFIN in place of the bondwire, whose far end is held by 1 Gohm so that the
* noise parameters belong to the chip alone. The source's 290 K noise is added in F, not by ngspice.
Rpackage package 0 1e9 noisy=0
Vgrid emf 0 dc 0 ac 1
Rgrid emf grid_r {SOURCE_OHM:g} noisy=0
Lgrid grid_r grid_l {inductance:.9g}
Cgrid grid_l rfin 1p
Rtester testout 0 50 noisy=0

.control
set num_threads=1
set resistances = ( {" ".join(f"{r:.9g}" for r in resistances)} )
set capacitances = ( {" ".join(f"{c:.9g}" for c in capacitances)} )
{case_runs}
.endc
.end
"""


GRID_CASE = """alterparam test={test}
alterparam state={state}
reset
foreach point {points}
  alter rgrid = $resistances[$point]
  alter cgrid = $capacitances[$point]
  noise v(rfout) vgrid lin 1 {frequency:g} {frequency:g}
  let density = inoise_spectrum
  echo "grid_point {case} $point $&density"
end
"""

MODEL_CIRCUIT = """.param vdd={vdd}
.temp {temp}
.subckt blans rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss
Nmodel rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss {name}
.ends blans
.include {card}"""


class BenchError(Exception):
    pass


def run_ngspice(text, folder, name, environment=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)^\s*(error|fatal)|timestep too small|simulation interrupted|no such vector|"
                        r"not available|unknown (model|device|subckt)", line)]
    if done.returncode or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {folder / name}.sp: {reason}")
    return log


def printed(log, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise BenchError(f"expected one value of {name}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name} reads {values[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def complex_printed(log, prefix, case):
    return complex(printed(log, f"{prefix}_real_{case}"), printed(log, f"{prefix}_imag_{case}"))


def fixture_run(circuit, folder, name, environment=None):
    """Gains, input admittance and NF of every case in the fixture."""
    runs = []
    for case in CASES:
        test, state = case_settings(case)
        runs.append(FIXTURE_CASE.format(test=test, state=state, case=case, frequency=FREQUENCY))
        if case in TEST_STATES:
            runs.append(FIXTURE_TESTOUT.format(case=case, frequency=FREQUENCY))
    log = run_ngspice(fixture_deck(circuit, "".join(runs)), folder, name, environment)
    results = {}
    for case in CASES:
        rfin = complex_printed(log, "rfin", case)
        if abs(rfin) == 0:
            raise BenchError(f"{case}: no signal at RFIN")
        result = {
            "rfin": rfin,
            "admittance": complex_printed(log, "current", case) / rfin,
            "rfout": complex_printed(log, "rfout", case),
            "testout": complex_printed(log, "testout", case),
            "nf_rfout": printed(log, f"nf_rfout_{case}"),
        }
        if case in TEST_STATES:
            result["nf_testout"] = printed(log, f"nf_testout_{case}")
        results[case] = result
    return results, printed(log, "bias_voltage")


def grid_run(circuit, folder, name, environment=None):
    """NF factor at RFOUT of every case at every grid point, with the grid's source admittances."""
    impedances, inductance, capacitances = noise_grid.sources(GRID)
    runs = []
    points = " ".join(str(n + 1) for n in range(len(GRID)))
    for case in CASES:
        test, state = case_settings(case)
        runs.append(GRID_CASE.format(test=test, state=state, case=case, points=points, frequency=FREQUENCY))
    text = grid_deck(circuit, inductance, [z.real for z in impedances], capacitances, "".join(runs))
    log = run_ngspice(text, folder, name, environment)
    found = {}
    for match in re.finditer(r"(?m)^grid_point\s+(\w+)\s+(\d+)\s+(\S+)\s*$", log):
        key = (match[1], int(match[2]))
        if key in found:
            raise BenchError(f"grid point {key} printed twice")
        found[key] = float(match[3])
    admittances = [1 / (z.real + 1j * (OMEGA * inductance - 1 / (OMEGA * c))) for z, c in zip(impedances, capacitances)]
    factors = {}
    for case in CASES:
        factors[case] = []
        for n, z in enumerate(impedances, start=1):
            density = found.get((case, n))
            if density is None or not (math.isfinite(density) and density > 0):
                raise BenchError(f"{case}: grid point {n} gave input noise {density}")
            factors[case].append(1 + density ** 2 / (4 * BOLTZMANN * T0 * z.real))
    return admittances, factors


def derive(fixture, admittances, factors):
    """The model's figures for each case, and the worst fit residual."""
    figures = {}
    residual = 0.0
    for case in CASES:
        measured = fixture[case]
        try:
            fit = noise_grid.fit(admittances, factors[case])
        except noise_grid.GridError as error:
            raise BenchError(f"{case}: the noise fit failed: {error}") from None
        residual = max(residual, fit["residual_db"])
        rfout_gain = measured["rfout"] / measured["rfin"]
        testout_gain = measured["testout"] / measured["rfin"]
        # The buffer's own noise at TESTOUT is what TESTOUT has above RFOUT's input-referred noise.
        buffer_noise = 0.0
        if case in TEST_STATES:
            excess = 10 ** (measured["nf_testout"] / 10) - 10 ** (measured["nf_rfout"] / 10)
            buffer_noise = excess * 4 * BOLTZMANN * T0 * SOURCE_OHM * abs(measured["testout"]) ** 2
            if buffer_noise < 0:
                raise BenchError(f"{case}: TESTOUT reads {-excess:.3g} below RFOUT in F")
        figures[case] = {
            "input_conductance": measured["admittance"].real,
            "input_susceptance": measured["admittance"].imag,
            "rfout_gain_real": rfout_gain.real,
            "rfout_gain_imag": rfout_gain.imag,
            "testout_gain_real": testout_gain.real,
            "testout_gain_imag": testout_gain.imag,
            "fmin_db": fit["fmin_db"],
            "rn": fit["rn_ohm"],
            "gopt": fit["gopt_ms"] * 1e-3,
            "bopt": fit["bopt_ms"] * 1e-3,
            "buffer_noise": buffer_noise,
        }
    return figures, residual


def compile_model(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "blans.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "blans.va"), "-o", str(osdi)], capture_output=True,
                          text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {folder / 'openvaf.log'}")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def decibels(value):
    return 20 * math.log10(abs(value))


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    transistors = f".include {header}\n.include {netlist}\n.include {ROOT}/cells/blans.sp"

    # transistors
    fixture, bias_voltage = fixture_run(transistors, folder / "transistors", "fixture")
    admittances, factors = grid_run(transistors, folder / "transistors", "grid")
    figures, residual = derive(fixture, admittances, factors)
    card = folder / "model" / "blans_model.inc"
    card.parent.mkdir(parents=True, exist_ok=True)
    try:
        card.write_text(parameters.model_card(MODEL_NAME, figures, bias_voltage / BIAS_CURRENT))
    except parameters.ParameterError as error:
        raise BenchError(f"the figures do not make a model: {error}") from None

    # model
    environment = compile_model(folder / "model")
    circuit = MODEL_CIRCUIT.format(vdd=vdd, temp=temp, name=MODEL_NAME, card=card)
    model_grid = grid_run(circuit, folder / "model", "grid", environment)[1]
    model, _ = fixture_run(circuit, folder / "model", "fixture", environment)

    # model against the formula and the transistors on the grid
    known_answer = grid_error = 0.0
    for case in CASES:
        values = figures[case]
        pair = parameters.noise_pair(values["fmin_db"], values["rn"], values["gopt"], values["bopt"])
        for source, simulated, reference in zip(admittances, model_grid[case], factors[case]):
            formula = parameters.pair_noise_factor(source, values["rn"], *pair)
            known_answer = max(known_answer, abs(10 * math.log10(simulated / formula)))
            grid_error = max(grid_error, abs(10 * math.log10(simulated / reference)))
    print(f"known_answer_error_db = {known_answer:.5f}")
    print(f"grid_error_db = {grid_error:.5f}")
    print(f"fit_residual_db = {residual:.5f}")

    # per case in the fixture
    for case in CASES:
        nf_error = abs(model[case]["nf_rfout"] - fixture[case]["nf_rfout"])
        gain_error = abs(decibels(model[case]["rfout"]) - decibels(fixture[case]["rfout"]))
        print(f"nf_rfout_{case}_db = {model[case]['nf_rfout']:.4f}")
        print(f"nf_rfout_error_{case}_db = {nf_error:.5f}")
        print(f"gain_rfout_error_{case}_db = {gain_error:.5f}")
        if case in TEST_STATES:
            print(f"nf_testout_{case}_db = {model[case]['nf_testout']:.4f}")
            print(f"nf_error_{case}_db = {abs(model[case]['nf_testout'] - fixture[case]['nf_testout']):.5f}")
            print(f"gain_testout_error_{case}_db = "
                  f"{abs(decibels(model[case]['testout']) - decibels(fixture[case]['testout'])):.5f}")

    # worst figures
    nf_error = max(abs(model[case]["nf_rfout"] - fixture[case]["nf_rfout"]) for case in THROUGH)
    gain_errors = [abs(decibels(model[case]["rfout"]) - decibels(fixture[case]["rfout"])) for case in CASES]
    gain_errors += [abs(decibels(model[case]["testout"]) - decibels(fixture[case]["testout"])) for case in TEST_STATES]
    print(f"transistor_nf_db = {max(fixture[case]['nf_rfout'] for case in THROUGH):.4f}")
    print(f"nf_db = {max(model[case]['nf_rfout'] for case in THROUGH):.4f}")
    print(f"nf_error_db = {nf_error:.5f}")
    print(f"nf_testout_error_db = "
          f"{max(abs(model[case]['nf_testout'] - fixture[case]['nf_testout']) for case in TEST_STATES):.5f}")
    print(f"gain_error_db = {max(gain_errors):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, noise_grid.GridError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")

"""BLANS model: the model's figures composed from block runs at this corner, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_grid  # noqa: E402
from model import parameters  # noqa: E402
from model.parameters import BOLTZMANN, CASES, FREQUENCIES, POINTS, T0  # noqa: E402

SOURCE_OHM = 50.0
BIAS_CURRENT = 100e-6
MODEL_NAME = "blans_model"
BLANS = ROOT / "cells" / "blans.sp"

# One sweep of 20 MHz steps holds the three frequencies of the model.
SWEEP_LOW, SWEEP_HIGH, SWEEP_POINTS = 2.36e9, 2.5e9, 8
SWEEP = f"lin {SWEEP_POINTS} {SWEEP_LOW:g} {SWEEP_HIGH:g}"
STEP = (SWEEP_HIGH - SWEEP_LOW) / (SWEEP_POINTS - 1)
INDICES = [round((frequency - SWEEP_LOW) / STEP) for frequency in FREQUENCIES]

# The through state, in normal and in test mode, is what the NF rows judge.
THROUGH = ("normal", "state0")
TEST_STATES = CASES[1:]
STATES = range(6)
# A port that must hold its DC level gets this noiseless resistor, taken out again from its two-port.
HOLD_OHM = 1e6
# Grid of source admittances (S) at the buffer's input, around the tank's output admittance
BUFFER_GRID = [complex(g, b) * 1e-3 for g in (2.0, 4.0, 8.0) for b in (-4.0, 0.0, 4.0)]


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
                        r"not available|unknown (model|device|subckt)|stepping failed|no convergence", line)]
    if done.returncode or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {folder / name}.sp: {reason}")
    return log


def environment(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return noise_grid.environment(folder)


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


def swept(log, name, every=False):
    """The three model frequencies of a sweep that the deck echoed as 'name v1 v2 ...', or every point."""
    found = re.findall(rf'(?m)^"?{re.escape(name)} ([^"\n]*)"?\s*$', log)
    if len(found) != 1:
        raise BenchError(f"expected one sweep of {name}, found {len(found)}")
    try:
        values = [float(value) for value in found[0].split()]
    except ValueError:
        raise BenchError(f"{name}: unreadable values {found[0]!r}") from None
    if len(values) != SWEEP_POINTS or not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name}: expected {SWEEP_POINTS} finite values, read {len(values)}")
    return values if every else [values[index] for index in INDICES]


def complex_swept(log, name, every=False):
    return [complex(re_, im) for re_, im in zip(swept(log, f"{name}_real", every), swept(log, f"{name}_imag", every))]


def echo_complex(name, expression):
    return (f"let {name}_real = real({expression})\nlet {name}_imag = imag({expression})\n"
            f'echo "{name}_real $&{name}_real"\necho "{name}_imag $&{name}_imag"\n')


# The blocks as cells/blans.sp has them

def subckt(name, text=None):
    """Port names and body lines (comments dropped, continuations joined) of one subcircuit of cells/blans.sp."""
    text = BLANS.read_text() if text is None else text
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[start + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
    raise BenchError(f"no subcircuit {name} in {BLANS}")


def instance_cell(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower()


def nodes_of(line):
    words = [word.lower() for word in line.split() if "=" not in word]
    return words[1:-1] if words[0].startswith("x") else words[1:3]


def buffer_side(text=None):
    """The lines of blans that are neither the amplifier nor the input network, as a subcircuit
    'buffer_side' on the nodes it shares with them, and those node names.

    These are the test buffer, its power-down and the wiring at TESTOUT, taken from cells/blans.sp as written.
    """
    ports, body = subckt("blans", text)
    core_lines = [line for line in body if instance_cell(line) in ("amplifier", "input_network")]
    if len(core_lines) != 2:
        raise BenchError("blans does not hold one amplifier and one input network")
    shared = set(ports) | {node for line in core_lines for node in nodes_of(line)}
    lines = [line for line in body if line not in core_lines]
    used = {node for line in lines for node in nodes_of(line)}
    outer = [node for node in ports + sorted(shared - set(ports)) if node in used]
    unknown = sorted(set(outer) - {"rfout", "testout", "vref", "test_en", "vdd", "vss", "ibias"})
    if unknown:
        raise BenchError(f"the buffer side of blans reaches {', '.join(unknown)}, which its bench does not drive")
    return f".subckt buffer_side {' '.join(outer)}\n" + "\n".join(lines) + "\n.ends buffer_side\n", outer


def input_network_line(name, pad, plane, state):
    """One instance of cells/blans.sp's input_network with the arm of this state on."""
    ports, _ = subckt("input_network")
    nodes = {"rfin": pad, "plane": plane, "vdd": "vdd", "vss": "0"}
    nodes |= {f"arm{arm}": ("vdd" if arm == state else "0") for arm in range(1, 6)}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BenchError(f"input_network has the port {unknown[0]}, which its bench does not drive")
    return f"X{name} {' '.join(nodes[port] for port in ports)} input_network"


def impedance_matrices(log, name, holds):
    """Z of the named N-port at each model frequency from the N echoed runs (1 A into each port in turn), with
    the hold resistor on each port (0 for none) taken out again."""
    size = len(holds)
    columns = [[complex_swept(log, f"{name}_{row}{column}") for row in range(1, size + 1)]
               for column in range(1, size + 1)]
    result = []
    for index in range(len(FREQUENCIES)):
        z = numpy.array([[columns[column][row][index] for column in range(size)] for row in range(size)])
        if any(holds):
            z = numpy.linalg.inv(numpy.linalg.inv(z) - numpy.diag([1 / hold if hold else 0 for hold in holds]))
        result.append(z)
    return result


def port_runs(groups):
    """One AC run for each port, with 1 A into that port of every (name, nodes, sources) and none into the others."""
    size = len(groups[0][1])
    text = ""
    for column in range(1, size + 1):
        for _, _, sources in groups:
            for port, source in enumerate(sources, start=1):
                text += f"alter @{source}[acmag] = {1 if port == column else 0}\n"
        text += f"ac {SWEEP}\n"
        for name, nodes, _ in groups:
            for row, node in enumerate(nodes, start=1):
                text += echo_complex(f"{name}_{row}{column}", f"v({node})")
        text += "destroy all\n"
    for _, _, sources in groups:
        for source in sources:
            text += f"alter @{source}[acmag] = 0\n"
    return text


def grid_loop(source, resistor, capacitor, output, impedances, capacitances, tag):
    text = (f"set resistances = ( {' '.join(f'{z.real:.9g}' for z in impedances)} )\n"
            f"set capacitances = ( {' '.join(f'{c:.9g}' for c in capacitances)} )\n"
            f"foreach point {' '.join(str(n + 1) for n in range(len(impedances)))}\n"
            f"  alter {resistor} = $resistances[$point]\n"
            f"  alter {capacitor} = $capacitances[$point]\n"
            f"  noise v({output}) {source} {SWEEP}\n"
            "  setplot previous\n"
            "  let density = inoise_spectrum\n"
            f'  echo "{tag} $point $&density"\n'
            "  destroy all\n"
            "end\n")
    return text


def grid_fit(log, tag, impedances, inductance, capacitances):
    """Noise parameters at each model frequency from the echoed grid densities."""
    densities = {}
    for match in re.finditer(rf'(?m)^"?{tag} (\d+) ([^"\n]*)"?\s*$', log):
        densities[int(match[1])] = match[2]
    fits = []
    for position, frequency in zip(INDICES, FREQUENCIES):
        omega = 2 * math.pi * frequency
        admittances, factors = [], []
        for n, (z, c) in enumerate(zip(impedances, capacitances), start=1):
            if n not in densities:
                raise BenchError(f"{tag}: grid point {n} gave no numbers")
            values = densities[n].split()
            if len(values) != SWEEP_POINTS:
                raise BenchError(f"{tag}: grid point {n} gave {len(values)} values")
            density = float(values[position])
            if not (math.isfinite(density) and density > 0):
                raise BenchError(f"{tag}: grid point {n} gave input noise {density}")
            admittances.append(1 / (z.real + 1j * (omega * inductance - 1 / (omega * c))))
            factors.append(1 + density ** 2 / (4 * BOLTZMANN * T0 * z.real))
        fits.append(noise_grid.fit(admittances, factors))
    return fits


def figures_of(fit):
    return fit["fmin_db"], fit["rn_ohm"], fit["gopt_ms"] * 1e-3, fit["bopt_ms"] * 1e-3


# Block runs

def core_run(header, netlist, folder):
    """The core at the core plane, with the mixer's 250 fF on RFOUT: the extract bench's grid for its noise
    parameters, and 1 A into the core plane, RFOUT and the supply behind its bondwire for its impedances."""
    impedances, inductance, capacitances = noise_grid.sources(noise_grid.grid())
    text = (f"* BLANS model bench: the core at the core plane\n"
            f"{noise_grid.circuit(header, netlist, inductance)}"
            "Iport1 0 plane dc 0 ac 0\nIport2 0 rfout dc 0 ac 0\nIport3 0 vdd dc 0 ac 0\n"
            ".control\nset num_threads=1\n"
            + grid_loop("vsource", "rsource", "cseries", "rfout", impedances, capacitances, "core_point")
            # the grid's source off and open for the impedances
            + "alter @vsource[acmag] = 0\nalter rsource = 1e15\n"
            + port_runs([("core", ("plane", "rfout", "vdd"), ("iport1", "iport2", "iport3"))])
            + ".endc\n.end\n")
    log = run_ngspice(text, folder, "core", environment(folder))
    fits = grid_fit(log, "core_point", impedances, inductance, capacitances)
    matrices = impedance_matrices(log, "core", (0, 0, 0))
    # with no current into the supply port the core is the grid's circuit
    two_ports = [parameters.noisy(parameters.chain_from_impedance(z[:2, :2]), *figures_of(fit))
                 for z, fit in zip(matrices, fits)]
    admittances = [numpy.linalg.inv(z) for z in matrices]
    return two_ports, admittances, max(fit["residual_db"] for fit in fits)


def network_run(header, netlist, folder):
    """Z of each state's input network from the RFIN pad to the core plane."""
    lines = [f"* BLANS model bench: each state's input network from the RFIN pad to the core plane",
             f".include {header}", f".include {netlist}", f".include {BLANS}", "Vdd vdd 0 {vdd}"]
    groups = []
    for state in STATES:
        pad, plane = f"pad{state}", f"plane{state}"
        lines += [input_network_line(f"input{state}", pad, plane, state),
                  f"Rhold_pad{state} {pad} 0 {HOLD_OHM:g} noisy=0", f"Rhold_plane{state} {plane} 0 {HOLD_OHM:g} noisy=0",
                  f"Ipad{state} 0 {pad} dc 0 ac 0", f"Iplane{state} 0 {plane} dc 0 ac 0"]
        groups.append((f"network{state}", (pad, plane), (f"ipad{state}", f"iplane{state}")))
    text = "\n".join(lines) + "\n.control\nset num_threads=1\n" + port_runs(groups) + ".endc\n.end\n"
    log = run_ngspice(text, folder, "network", environment(folder))
    return {state: impedance_matrices(log, f"network{state}", (HOLD_OHM, HOLD_OHM)) for state in STATES}


def buffer_run(header, netlist, folder, vdd):
    """The buffer side of blans from RFOUT to TESTOUT in each mode, without the tester's 50 ohm.

    The core supplies the buffer's reference, the supply and RFOUT's DC level. RFOUT's level and the supply
    reach the buffer through 1 H each, so that the buffer's input and supply are ports of their own. The
    supply port is held at AC ground by 1 F while the grid gives the buffer's noise, and left open while
    1 A goes into each port in turn.
    """
    definition, outer = buffer_side()
    nodes = {"rfout": "buffer_in", "vss": "0", "vdd": "buffer_vdd"}
    instance = "Xbuffer_side " + " ".join(nodes.get(node, node) for node in outer) + " buffer_side"
    impedances = [1 / y for y in BUFFER_GRID]
    inductance = (max(z.imag for z in impedances) + SOURCE_OHM) / (2 * math.pi * FREQUENCIES[1])
    omega = 2 * math.pi * FREQUENCIES[1]
    capacitances = [1 / (omega * (omega * inductance - z.imag)) for z in impedances]
    control = ".control\nset num_threads=1\nalter @vsource[acmag] = 0\n"
    for mode, level in (("normal", 0.0), ("test", vdd)):
        control += (f"alter vtest dc = {level:g}\nalter cshort = 1\nalter @vbuffer[acmag] = 1\n"
                    + grid_loop("vbuffer", "rbuffer", "cbuffer", "testout", impedances, capacitances, f"{mode}_point")
                    + "alter @vbuffer[acmag] = 0\nalter rbuffer = 1e15\nalter cshort = 1e-24\n"
                    + port_runs([(mode, ("buffer_in", "testout", "buffer_vdd"), ("iinput", "ioutput", "isupply"))]))
    text = (f"* BLANS model bench: the test buffer from RFOUT to TESTOUT\n"
            f"{noise_grid.circuit(header, netlist, inductance)}"
            f"{definition}{instance}\n"
            "Vtest test_en 0 dc 0\n"
            "Lfeed rfout buffer_in 1\n"
            "Lsupply_feed vdd buffer_vdd 1\nCshort buffer_vdd 0 1\n"
            f"Vbuffer buffer_emf 0 dc 0 ac 0\nRbuffer buffer_emf buffer_r {SOURCE_OHM:g} noisy=0\n"
            f"Lbuffer buffer_r buffer_l {inductance:.9g}\nCbuffer buffer_l buffer_in 1p\n"
            "Iinput 0 buffer_in dc 0 ac 0\nIoutput 0 testout dc 0 ac 0\nIsupply 0 buffer_vdd dc 0 ac 0\n"
            f"Rhold testout 0 {HOLD_OHM:g} noisy=0\n"
            + control + ".endc\n.end\n")
    log = run_ngspice(text, folder, "buffer", environment(folder))
    result, admittances, residual = {}, {}, 0.0
    for mode in ("normal", "test"):
        fits = grid_fit(log, f"{mode}_point", impedances, inductance, capacitances)
        matrices = impedance_matrices(log, mode, (0, HOLD_OHM, 0))
        admittances[mode] = [numpy.linalg.inv(z) for z in matrices]
        # with its supply at AC ground, as in the grid
        result[mode] = [parameters.noisy(parameters.chain_from_admittance(y[:2, :2]), *figures_of(fit))
                        for y, fit in zip(admittances[mode], fits)]
        residual = max([residual] + [fit["residual_db"] for fit in fits])
    return result, admittances, residual


def compose_all(network, core, buffer, temp_k):
    """Figures of every case at every frequency. core and buffer are (two-ports, admittances) as their runs
    give them, the buffer's for each mode."""
    (core_ports, core_admittances), (buffer_ports, buffer_admittances) = core, buffer
    figures = {}
    for case in CASES:
        state = 0 if case == "normal" else int(case.removeprefix("state"))
        mode = "normal" if case == "normal" else "test"
        figures[case] = {}
        for index, point in enumerate(POINTS):
            supply = core_admittances[index], buffer_admittances[mode][index]
            try:
                figures[case][point] = parameters.compose(network[state][index], core_ports[index],
                                                          buffer_ports[mode][index], temp_k, supply)
            except (parameters.ParameterError, numpy.linalg.LinAlgError, ValueError) as error:
                raise BenchError(f"{case} at {FREQUENCIES[index] / 1e9:g} GHz: {error}") from None
    return figures


# The fixture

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


def fixture_case(case, test, state):
    text = f"alterparam test={test}\nalterparam state={state}\nreset\nac {SWEEP}\n"
    for name, expression in (("rfin", "v(rfin)"), ("current", "i(lbond)"), ("rfout", "v(rfout)"),
                             ("testout", "v(testout)")):
        text += echo_complex(f"{name}_{case}", expression)
    text += "destroy all\n"
    outputs = [("rfout", "rfout")] + ([("testout", "testout")] if case in TEST_STATES else [])
    for node, tag in outputs:
        text += (f"noise v({node}) vsource {SWEEP}\nsetplot previous\n"
                 f"let nf_{tag}_{case} = 10*log10(1 + inoise_spectrum^2/source_noise)\n"
                 f'echo "nf_{tag}_{case} $&nf_{tag}_{case}"\ndestroy all\n')
    return text


def fixture_run(circuit, folder, name, environment=None):
    """Gains, input admittance and NF of every case in the fixture at the three frequencies."""
    runs = "".join(fixture_case(case, *case_settings(case)) for case in CASES)
    log = run_ngspice(fixture_deck(circuit, runs), folder, name, environment)
    results = {}
    for case in CASES:
        rfin = complex_swept(log, f"rfin_{case}")
        if not all(abs(value) > 0 for value in rfin):
            raise BenchError(f"{case}: no signal at RFIN")
        current = complex_swept(log, f"current_{case}")
        results[case] = {
            "rfin": rfin,
            "admittance": [i / v for i, v in zip(current, rfin)],
            "rfout": complex_swept(log, f"rfout_{case}"),
            "testout": complex_swept(log, f"testout_{case}"),
            "nf_rfout": swept(log, f"nf_rfout_{case}"),
        }
        # every point of the sweep, for the model's interpolation between its three frequencies
        results[case]["band"] = {"rfout": complex_swept(log, f"rfout_{case}", every=True),
                                 "nf_rfout": swept(log, f"nf_rfout_{case}", every=True)}
        if case in TEST_STATES:
            results[case]["nf_testout"] = swept(log, f"nf_testout_{case}")
            results[case]["band"] |= {"testout": complex_swept(log, f"testout_{case}", every=True),
                                      "nf_testout": swept(log, f"nf_testout_{case}", every=True)}
    return results, printed(log, "bias_voltage")


MODEL_CIRCUIT = """.param vdd={vdd}
.temp {temp}
.subckt blans rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss
Nmodel rfin rfout testout ibias test_en arm1 arm2 arm3 arm4 arm5 vdd vss {name}
.ends blans
.include {card}"""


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


def fixture_formula(values, frequency, temp_k, output):
    """NF in dB that the composed figures give in the fixture: the 50 ohm source through the bondwire (1 nH and
    0.1 ohm at the die temperature, as benches/fixture.inc has it), then the model's pair."""
    omega = 2 * math.pi * frequency
    bond = complex(0.1, omega * 1e-9)
    bondwire = parameters.TwoPort(numpy.array([[1, bond], [0, 1]]),
                                  numpy.array([[4 * BOLTZMANN * temp_k * bond.real, 0], [0, 0]], dtype=complex))
    chip = parameters.noisy(numpy.eye(2), values["fmin_db"], values["rn"], values["gopt"], values["bopt"])
    path = parameters.cascade(bondwire, chip)
    source = 1 / SOURCE_OHM
    factor = parameters.noise_factor_of(path, source)
    if output == "testout":
        admittance = complex(values["input_conductance"], values["input_susceptance"])
        gain = complex(values["testout_gain_real"], values["testout_gain_imag"])
        # the buffer's density at TESTOUT, referred to the source's EMF
        through = gain / (1 + (SOURCE_OHM + bond) * admittance)
        factor += values["buffer_noise"] / abs(through) ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHM)
    return 10 * math.log10(factor)


def decibels(value):
    return 20 * math.log10(abs(value))


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    temp_k = temp + 273.15

    # blocks
    core_ports, core_admittances, core_residual = core_run(header, netlist, folder / "blocks")
    network = network_run(header, netlist, folder / "blocks")
    buffer_ports, buffer_admittances, buffer_residual = buffer_run(header, netlist, folder / "blocks", vdd)
    figures = compose_all(network, (core_ports, core_admittances), (buffer_ports, buffer_admittances), temp_k)

    # transistors
    transistors = f".include {header}\n.include {netlist}\n.include {BLANS}"
    fixture, bias_voltage = fixture_run(transistors, folder / "transistors", "fixture")

    # model
    card = folder / "model" / "blans_model.inc"
    card.parent.mkdir(parents=True, exist_ok=True)
    try:
        card.write_text(parameters.model_card(MODEL_NAME, figures, bias_voltage / BIAS_CURRENT))
    except parameters.ParameterError as error:
        raise BenchError(f"the figures do not make a model: {error}") from None
    environment = compile_model(folder / "model")
    circuit = MODEL_CIRCUIT.format(vdd=vdd, temp=temp, name=MODEL_NAME, card=card)
    model, _ = fixture_run(circuit, folder / "model", "fixture", environment)

    print(f"core_fit_residual_db = {core_residual:.5f}")
    print(f"buffer_fit_residual_db = {buffer_residual:.5f}")

    # the model in ngspice against its own composed figures
    formula_error = 0.0
    for case in CASES:
        for index, point in enumerate(POINTS):
            for output in ("rfout",) + (("testout",) if case in TEST_STATES else ()):
                expected = fixture_formula(figures[case][point], FREQUENCIES[index], temp_k, output)
                formula_error = max(formula_error, abs(model[case][f"nf_{output}"][index] - expected))
    print(f"formula_error_db = {formula_error:.5f}")

    # each case at each frequency
    suffixes = ["_2p36", "", "_2p5"]
    worst = {}
    for index, suffix in enumerate(suffixes):
        for case in CASES:
            errors = {
                "nf_rfout": abs(model[case]["nf_rfout"][index] - fixture[case]["nf_rfout"][index]),
                "gain_rfout": abs(decibels(model[case]["rfout"][index]) - decibels(fixture[case]["rfout"][index])),
            }
            if case in TEST_STATES:
                errors["nf_testout"] = abs(model[case]["nf_testout"][index] - fixture[case]["nf_testout"][index])
                errors["gain_testout"] = abs(decibels(model[case]["testout"][index])
                                             - decibels(fixture[case]["testout"][index]))
            for name, value in errors.items():
                print(f"{name}_error_{case}{suffix}_db = {value:.5f}")
                worst[name, suffix] = max(worst.get((name, suffix), 0.0), value)
            print(f"model_nf_rfout_{case}{suffix}_db = {model[case]['nf_rfout'][index]:.4f}")
            print(f"transistor_nf_rfout_{case}{suffix}_db = {fixture[case]['nf_rfout'][index]:.4f}")

        # the through state, normal and test mode
        through_nf = max(abs(model[case]["nf_rfout"][index] - fixture[case]["nf_rfout"][index]) for case in THROUGH)
        through_gain = max(abs(decibels(model[case]["rfout"][index]) - decibels(fixture[case]["rfout"][index]))
                           for case in THROUGH)
        print(f"nf_error{suffix}_db = {through_nf:.5f}")
        print(f"gain_error{suffix}_db = {through_gain:.5f}")
        for name in ("nf_rfout", "gain_rfout", "nf_testout", "gain_testout"):
            print(f"worst_{name}_error{suffix}_db = {worst[name, suffix]:.5f}")

    # between the model's frequencies, every case
    between = [index for index in range(SWEEP_POINTS) if index not in INDICES]
    worst_nf = worst_gain = 0.0
    for case in CASES:
        model_band, transistor_band = model[case]["band"], fixture[case]["band"]
        for output in ("rfout",) + (("testout",) if case in TEST_STATES else ()):
            for index in between:
                worst_nf = max(worst_nf, abs(model_band[f"nf_{output}"][index] - transistor_band[f"nf_{output}"][index]))
                worst_gain = max(worst_gain, abs(decibels(model_band[output][index])
                                                 - decibels(transistor_band[output][index])))
    print(f"worst_nf_between_error_db = {worst_nf:.5f}")
    print(f"worst_gain_between_error_db = {worst_gain:.5f}")

    middle = POINTS.index("mid")
    print(f"transistor_nf_db = {max(fixture[case]['nf_rfout'][middle] for case in THROUGH):.4f}")
    print(f"nf_db = {max(model[case]['nf_rfout'][middle] for case in THROUGH):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, noise_grid.GridError, parameters.ParameterError, OSError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

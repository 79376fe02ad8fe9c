"""The model's composition formulas, its .model card and the bench's parsing, without ngspice."""

import csv
import math
from pathlib import Path

import numpy
import pytest

from benches import model as bench
from model import parameters

CASES_DIR = Path(__file__).resolve().parent / "cases"
KT0 = parameters.BOLTZMANN * parameters.T0
Z0 = 50.0


def pair_rows():
    with open(CASES_DIR / "model_pair.csv") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def figures():
    """{case: {point: {quantity: value}}} from the card that the model bench wrote at tt, read back by read_card."""
    result = {}
    with open(CASES_DIR / "model_figures.csv") as handle:
        for row in csv.DictReader(handle):
            case, point = row.pop("case"), row.pop("point")
            result.setdefault(case, {})[point] = {key: float(value) for key, value in row.items()}
    return result


def attenuator(loss_db, reference=Z0):
    """Z of a matched resistive T attenuator of loss_db in the reference impedance."""
    k = 10 ** (loss_db / 20)
    series = reference * (k - 1) / (k + 1)
    shunt = 2 * reference * k / (k * k - 1)
    return numpy.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)


def amplifier(fmin_db=1.5, rn=12.0, gopt=0.016, bopt=-0.009):
    """A unilateral noisy stage: 50 ohm input, transadmittance 0.1 S, output in a 200 ohm resistor."""
    # Y = [[1/50, 0], [0.1, 1/200]] in chain form
    y11, y21, y22 = 1 / Z0, 0.1, 1 / 200
    chain = numpy.array([[-y22 / y21, -1 / y21], [-y11 * y22 / y21, -y11 / y21]], dtype=complex)
    return parameters.noisy(chain, fmin_db, rn, gopt, bopt)


# Noise parameters and the pair

@pytest.mark.parametrize("row", pair_rows())
def test_noise_factor_against_hand_figures(row):
    source = complex(row["gs"], row["bs"])
    values = row["fmin_db"], row["rn"], row["gopt"], row["bopt"]
    assert parameters.noise_factor(source, *values) == pytest.approx(row["factor"], abs=1e-6)
    pair = parameters.noise_pair(*values)
    assert parameters.pair_noise_factor(source, row["rn"], *pair) == pytest.approx(row["factor"], abs=1e-6)
    stage = parameters.noisy(numpy.eye(2), *values)
    assert parameters.noise_factor_of(stage, source) == pytest.approx(row["factor"], abs=1e-6)


def test_noise_pair_by_hand():
    gu, gcor, bcor = parameters.noise_pair(2.0, 20, 0.02, 0.01)
    assert gcor == pytest.approx(-0.00537767, rel=1e-5)
    assert bcor == pytest.approx(-0.01)
    assert gu == pytest.approx(0.007421614, rel=1e-5)


def test_pair_is_lowest_at_yopt_and_equals_fmin_there():
    values = 2.5, 12.0, 0.025, -0.015
    pair = parameters.noise_pair(*values)
    best = parameters.pair_noise_factor(complex(0.025, -0.015), 12.0, *pair)
    assert best == pytest.approx(10 ** 0.25, rel=1e-12)
    for step in (complex(0.002, 0), complex(-0.002, 0), complex(0, 0.002), complex(0, -0.002)):
        assert parameters.pair_noise_factor(complex(0.025, -0.015) + step, 12.0, *pair) > best


def test_noise_matrix_and_parameters_are_inverse():
    values = {"fmin_db": 2.31, "rn": 15.6, "gopt": 0.0171, "bopt": 0.0193}
    matrix = parameters.noise_matrix(*values.values())
    assert numpy.allclose(matrix, matrix.conj().T)
    for key, value in parameters.noise_parameters(matrix).items():
        assert value == pytest.approx(values[key], rel=1e-10)


# Passive noise, cascade and Friis

def test_resistor_in_series_makes_4kTR():
    resistance, temp_k = 7.0, 358.15
    # a series resistor's Z matrix is singular, so give it a large shunt on each side
    shunt = 1e9
    z = numpy.array([[resistance + shunt, shunt], [shunt, resistance + shunt]], dtype=complex)
    stage = parameters.passive(z, temp_k)
    assert stage.noise[0, 0].real == pytest.approx(4 * parameters.BOLTZMANN * temp_k * resistance, rel=1e-6)


@pytest.mark.parametrize("loss_db", [0.5, 3.0, 10.0])
def test_matched_attenuator_at_290_k_has_nf_equal_to_its_loss(loss_db):
    stage = parameters.passive(attenuator(loss_db), parameters.T0)
    assert 10 * math.log10(parameters.noise_factor_of(stage, 1 / Z0)) == pytest.approx(loss_db, abs=1e-9)
    assert parameters.input_admittance(stage, 1 / Z0) == pytest.approx(1 / Z0, rel=1e-12)
    assert abs(parameters.voltage_gain(stage, 1 / Z0)) == pytest.approx(10 ** (-loss_db / 20), rel=1e-12)


def test_attenuator_hot_adds_its_temperature():
    loss = 10 ** 0.3
    temp_k = 358.15
    stage = parameters.passive(attenuator(3.0), temp_k)
    assert parameters.noise_factor_of(stage, 1 / Z0) == pytest.approx(1 + temp_k / parameters.T0 * (loss - 1))


@pytest.mark.parametrize("loss_db", [1.0, 4.0])
def test_friis_for_an_attenuator_ahead_of_a_noisy_stage(loss_db):
    loss = 10 ** (loss_db / 10)
    second = amplifier()
    first = parameters.passive(attenuator(loss_db), parameters.T0)
    total = parameters.cascade(first, second)
    second_factor = parameters.noise_factor_of(second, 1 / Z0)
    friis = loss + (second_factor - 1) * loss
    assert parameters.noise_factor_of(total, 1 / Z0) == pytest.approx(friis, rel=1e-10)


def test_friis_for_two_noisy_stages():
    first, second = amplifier(1.2, 8.0, 0.02, 0.0), amplifier(3.0, 30.0, 0.01, 0.005)
    total = parameters.cascade(first, second)
    source = 1 / Z0
    # The first stage is unilateral with 50 ohm in and 200 ohm out, so the second sees 200 ohm and
    # Ga = |y21|^2 Gs / (|Ys + y11|^2 Gout) = 25.
    (a, b), (c, d) = first.chain
    assert (a * source + c) / (b * source + d) == pytest.approx(1 / 200, rel=1e-12)
    available = 0.1 ** 2 * source / (abs(source + 1 / Z0) ** 2 * (1 / 200))
    friis = (parameters.noise_factor_of(first, source)
             + (parameters.noise_factor_of(second, 1 / 200 + 0j) - 1) / available)
    assert parameters.noise_factor_of(total, source) == pytest.approx(friis, rel=1e-10)


@pytest.mark.parametrize("element", ["series_inductor", "shunt_capacitor", "line"])
def test_lossless_reciprocal_two_port_leaves_fmin(element):
    omega = 2 * math.pi * 2.44e9
    if element == "series_inductor":
        chain = numpy.array([[1, 1j * omega * 2e-9], [0, 1]])
    elif element == "shunt_capacitor":
        chain = numpy.array([[1, 0], [1j * omega * 0.5e-12, 1]])
    else:
        angle = 0.7
        chain = numpy.array([[math.cos(angle), 1j * 35 * math.sin(angle)], [1j * math.sin(angle) / 35, math.cos(angle)]])
    lossless = parameters.TwoPort(chain.astype(complex), numpy.zeros((2, 2), dtype=complex))
    core = amplifier(2.3, 15.6, 0.0171, 0.0193)
    total = parameters.noise_parameters(parameters.cascade(lossless, core).noise)
    assert total["fmin_db"] == pytest.approx(2.3, abs=1e-9)
    # Yopt moves through the network: the core's Yopt is what the network makes of the new one
    (a, b), (c, d) = chain
    new = complex(total["gopt"], total["bopt"])
    assert (c + d * new) / (a + b * new) == pytest.approx(complex(0.0171, 0.0193), rel=1e-9) or \
        (a * new + c) / (b * new + d) == pytest.approx(complex(0.0171, 0.0193), rel=1e-9)


def test_compose_of_a_matched_attenuator_and_a_quiet_buffer():
    """An attenuator of 2 dB at 290 K ahead of a core, and a buffer with no noise: the RFOUT path is Friis."""
    core = amplifier(1.5, 10.0, 0.02, 0.0)
    quiet = parameters.TwoPort(numpy.array([[2, 0], [0, 1e-6]], dtype=complex), numpy.zeros((2, 2), dtype=complex))
    values = parameters.compose(attenuator(2.0), core, quiet, parameters.T0)
    loss = 10 ** 0.2
    friis = loss + (parameters.noise_factor_of(core, 1 / Z0) - 1) * loss
    assert parameters.noise_factor(1 / Z0 + 0j, values["fmin_db"], values["rn"], values["gopt"],
                                   values["bopt"]) == pytest.approx(friis, rel=1e-9)
    assert values["buffer_noise"] == pytest.approx(0, abs=1e-30)
    assert complex(values["input_conductance"], values["input_susceptance"]) == pytest.approx(1 / Z0, rel=1e-9)


def test_compose_refers_the_buffer_noise_to_testout():
    """An ideal voltage amplifier of gain 3 as buffer, with only a noise voltage in series at its output:
    the model's buffer term is that density, and the buffer does not load RFOUT."""
    core = amplifier(1.5, 10.0, 0.02, 0.0)
    density = 3e-18
    # V1 = V2/3, I1 = 0; e_out in series at the output is referred to the input as e_out/3
    buffer = parameters.TwoPort(numpy.array([[1 / 3, 0], [0, 0]], dtype=complex),
                                numpy.array([[density / 9, 0], [0, 0]], dtype=complex))
    values = parameters.compose(attenuator(1.0), core, buffer, parameters.T0)
    assert values["buffer_noise"] == pytest.approx(density, rel=1e-9)
    rfout = complex(values["rfout_gain_real"], values["rfout_gain_imag"])
    testout = complex(values["testout_gain_real"], values["testout_gain_imag"])
    assert testout == pytest.approx(3 * rfout, rel=1e-12)


# The blocks joined at RFOUT and at the supply

def three_port(seed, supply_coupling=1.0):
    """An active, non-reciprocal admittance matrix on (input, output, supply) with a lossy diagonal."""
    generator = numpy.random.default_rng(seed)
    matrix = (generator.normal(size=(3, 3)) + 1j * generator.normal(size=(3, 3))) * 1e-3
    matrix[1, 0] += 0.05
    matrix += numpy.diag([0.02, 0.004, 0.05])
    matrix[2, :2] *= supply_coupling
    matrix[:2, 2] *= supply_coupling
    return matrix


def test_chain_from_admittance_agrees_with_impedance():
    y = numpy.array([[0.02 + 0.004j, -0.001j], [0.08 - 0.01j, 0.005 + 0.002j]])
    assert numpy.allclose(parameters.chain_from_admittance(y), parameters.chain_from_impedance(numpy.linalg.inv(y)),
                          rtol=1e-12, atol=0)
    assert numpy.allclose(parameters.chain_from_admittance([[1 / Z0, 0], [0.1, 1 / 200]]), amplifier().chain)


def test_reduce_of_a_resistive_tee_by_hand():
    # 10 ohm from node 0 and from node 2 to node 1, 20 ohm from node 1 to ground
    y = numpy.array([[0.1, -0.1, 0], [-0.1, 0.1 + 0.1 + 0.05, -0.1], [0, -0.1, 0.1]])
    reduced = parameters.reduce(y, [0, 2])
    assert numpy.allclose(numpy.linalg.inv(reduced), [[30, 20], [20, 30]], rtol=1e-12)


def blocks(seed, supply_coupling=1.0):
    core_y, buffer_y = three_port(seed, supply_coupling), three_port(seed + 1, supply_coupling)
    # A follower sends little of TESTOUT back to RFOUT, and the tank's admittance exceeds the follower's input.
    buffer_y[0, 1] *= 0.01
    core_y[1, 1] += 0.02
    core = parameters.noisy(parameters.chain_from_admittance(parameters.reduce(core_y, [0, 1])), 2.0, 12.0, 0.02, 0.0)
    # the follower's noise is mostly a voltage in series with its gate
    buffer = parameters.TwoPort(parameters.chain_from_admittance(buffer_y[:2, :2]),
                                KT0 * 4 * numpy.diag([20.0, 1e-5]).astype(complex))
    return core, buffer, (core_y, buffer_y)


@pytest.mark.parametrize("seed", [1, 7])
def test_joined_blocks_against_the_nodal_solution(seed):
    """The gains and input admittance of the joined blocks, against the node voltages of the whole circuit
    (pad, plane, RFOUT, supply, TESTOUT) with 1 V on the pad and the tester's 50 ohm on TESTOUT."""
    network = attenuator(1.5)
    core, buffer, supply = blocks(seed)
    values = parameters.compose(network, core, buffer, parameters.T0, supply)

    nodal = numpy.zeros((5, 5), dtype=complex)
    nodal[numpy.ix_((0, 1), (0, 1))] += numpy.linalg.inv(network)
    nodal[numpy.ix_((1, 2, 3), (1, 2, 3))] += supply[0]
    nodal[numpy.ix_((2, 4, 3), (2, 4, 3))] += supply[1]
    nodal[4, 4] += 1 / Z0
    inner = nodal[1:, 1:]
    voltages = numpy.linalg.solve(inner, -nodal[1:, 0])
    pad_current = nodal[0, 0] + nodal[0, 1:] @ voltages

    assert complex(values["input_conductance"], values["input_susceptance"]) == pytest.approx(pad_current, rel=1e-9)
    assert complex(values["rfout_gain_real"], values["rfout_gain_imag"]) == pytest.approx(voltages[1], rel=1e-9)
    assert complex(values["testout_gain_real"], values["testout_gain_imag"]) == pytest.approx(voltages[3], rel=1e-9)


def test_joined_blocks_without_supply_coupling_equal_the_cascade():
    network = attenuator(1.5)
    core, buffer, supply = blocks(3, supply_coupling=0.0)
    joined = parameters.compose(network, core, buffer, parameters.T0, supply)
    cascaded = parameters.compose(network, core, buffer, parameters.T0)
    for quantity, value in cascaded.items():
        assert joined[quantity] == pytest.approx(value, rel=1e-9, abs=1e-30), quantity


def test_supply_coupling_moves_the_gains_and_not_the_noise():
    network = attenuator(1.5)
    core, buffer, supply = blocks(5)
    joined = parameters.compose(network, core, buffer, parameters.T0, supply)
    cascaded = parameters.compose(network, core, buffer, parameters.T0)
    assert abs(complex(joined["rfout_gain_real"], joined["rfout_gain_imag"])
               - complex(cascaded["rfout_gain_real"], cascaded["rfout_gain_imag"])) > 1e-3
    for quantity in ("fmin_db", "rn", "gopt", "bopt", "buffer_noise"):
        assert joined[quantity] == cascaded[quantity]


# The card

def test_card_round_trip():
    written = parameters.model_card("blans_model", figures(), 4563.9)
    read, bias_resistance, frequencies = parameters.read_card(written)
    assert bias_resistance == pytest.approx(4563.9)
    assert frequencies == pytest.approx(parameters.FREQUENCIES)
    for case, points in figures().items():
        for point, values in points.items():
            for quantity, value in values.items():
                assert read[case][point][quantity] == pytest.approx(value, rel=1e-8, abs=1e-30)


def test_card_holds_every_parameter_of_the_module_once():
    written = parameters.model_card("blans_model", figures(), 4563.9)
    names = [pair.split("=")[0] for pair in written.split() if "=" in pair]
    assert len(names) == len(set(names)) == 4 + len(parameters.CASES) * len(parameters.POINTS) * len(
        parameters.QUANTITIES)
    source = (Path(__file__).resolve().parent.parent / "model" / "blans.va").read_text()
    for name in names:
        assert f"parameter real {name} " in source


@pytest.mark.parametrize("change", [
    ("state3", "low", "rn", -1.0),
    ("state3", "mid", "gopt", 0.0),
    ("normal", "high", "fmin_db", float("nan")),
    ("state5", "mid", "buffer_noise", -1e-20),
    ("state0", "low", "fmin_db", 10.0),
])
def test_card_refuses_figures_the_model_cannot_hold(change):
    values = figures()
    case, point, quantity, value = change
    values[case][point][quantity] = value
    with pytest.raises(parameters.ParameterError):
        parameters.model_card("blans_model", values, 4563.9)


def test_card_refuses_a_missing_case_point_or_quantity():
    values = figures()
    del values["state4"]
    with pytest.raises(parameters.ParameterError, match="state4"):
        parameters.model_card("blans_model", values, 4563.9)
    values = figures()
    del values["state2"]["high"]
    with pytest.raises(parameters.ParameterError, match="high"):
        parameters.model_card("blans_model", values, 4563.9)
    values = figures()
    del values["state1"]["mid"]["bopt"]
    with pytest.raises(parameters.ParameterError, match="bopt"):
        parameters.model_card("blans_model", values, 4563.9)


def test_card_refuses_frequencies_out_of_order():
    with pytest.raises(parameters.ParameterError):
        parameters.model_card("blans_model", figures(), 4563.9, (2.44e9, 2.36e9, 2.5e9))


def test_short_card_is_refused():
    with pytest.raises(parameters.ParameterError):
        parameters.read_card((CASES_DIR / "model_card_short.inc").read_text())


# The model's interpolation, as model/blans.va writes it

def lagrange(k, values, nodes):
    """Coefficient of u^k of the quadratic through (nodes, values), as the module's function has it."""
    (u1, u2, u3), (y1, y2, y3) = nodes, values
    d1, d2, d3 = (u1 - u2) * (u1 - u3), (u2 - u1) * (u2 - u3), (u3 - u1) * (u3 - u2)
    if k == 0:
        return y1 * u2 * u3 / d1 + y2 * u1 * u3 / d2 + y3 * u1 * u2 / d3
    if k == 1:
        return -(y1 * (u2 + u3) / d1 + y2 * (u1 + u3) / d2 + y3 * (u1 + u2) / d3)
    return y1 / d1 + y2 / d2 + y3 / d3


def interpolated(values, frequency):
    """Q(s) = E(u) + (s/omega0) O(u) at s = j omega, u = 1 + (s/omega0)^2."""
    ratios = [f / parameters.FREQUENCY for f in parameters.FREQUENCIES]
    nodes = [1 - x * x for x in ratios]
    even = [lagrange(k, [v.real for v in values], nodes) for k in range(3)]
    odd = [lagrange(k, [v.imag / x for v, x in zip(values, ratios)], nodes) for k in range(3)]
    s = 1j * frequency / parameters.FREQUENCY
    u = 1 + s * s
    return sum(e * u ** k for k, e in enumerate(even)) + s * sum(o * u ** k for k, o in enumerate(odd))


def test_interpolation_passes_through_its_three_values_and_between_them():
    values = [complex(0.029, -0.008), complex(0.031, 0.002), complex(0.030, 0.009)]
    for value, frequency in zip(values, parameters.FREQUENCIES):
        assert interpolated(values, frequency) == pytest.approx(value, rel=1e-9)
    # A real part even in f and an imaginary part odd in f, each of up to fifth order, is held exactly.
    def figure(frequency):
        x = frequency / parameters.FREQUENCY
        return complex(0.3 - 0.2 * x * x + 0.05 * x ** 4, x * (0.7 + 0.1 * x * x))
    nodes = [figure(f) for f in parameters.FREQUENCIES]
    for frequency in (2.38e9, 2.4e9, 2.47e9):
        assert interpolated(nodes, frequency) == pytest.approx(figure(frequency), rel=1e-9)
    # a figure linear in f is held within 1e-4 in the band
    line = [complex(1 + f / 1e10, 2 - f / 1e10) for f in parameters.FREQUENCIES]
    assert interpolated(line, 2.4e9) == pytest.approx(complex(1.24, 1.76), rel=1e-4)


# Parsing

@pytest.mark.parametrize("log, name", [
    ("nf_db = 2.5\nnf_db = 2.6\n", "nf_db"),
    ("nf_db = nan\n", "nf_db"),
    ("other = 1\n", "nf_db"),
    ("nf_db = 2.5x\n", "nf_db"),
])
def test_printed_refuses_a_missing_or_garbled_value(log, name):
    with pytest.raises(bench.BenchError):
        bench.printed(log, name)


def test_swept_picks_the_three_frequencies():
    log = '"gain ' + " ".join(str(n) for n in range(bench.SWEEP_POINTS)) + '"\n'
    assert bench.swept(log, "gain") == [0, 4, 7]
    assert [bench.SWEEP_LOW + bench.STEP * n for n in (0, 4, 7)] == pytest.approx(list(parameters.FREQUENCIES))


@pytest.mark.parametrize("text", ["gain 1 2 3\n", "gain " + "1 " * 7 + "nan\n", "gain " + "1 " * 7 + "x\n",
                                  "gain " + "1 " * 8 + "\ngain " + "1 " * 8 + "\n", "other 1\n"])
def test_swept_refuses_a_short_garbled_or_repeated_sweep(text):
    with pytest.raises(bench.BenchError):
        bench.swept(text, "gain")


def echoed_ports(name, matrices, holds):
    """What port_runs echoes for these Z matrices (one for each sweep point) with hold resistors on the ports."""
    measured = [numpy.linalg.inv(numpy.linalg.inv(z) + numpy.diag([1 / hold if hold else 0 for hold in holds]))
                for z in matrices]
    lines = []
    size = len(holds)
    for row in range(size):
        for column in range(size):
            for part in ("real", "imag"):
                values = [getattr(z[row, column], part) for z in measured]
                lines.append(f'"{name}_{row + 1}{column + 1}_{part} ' + " ".join(f"{v:.12e}" for v in values) + '"')
    return "\n".join(lines) + "\n"


def test_impedance_matrices_recover_a_three_port_behind_its_holds():
    matrices = [numpy.linalg.inv(three_port(n)) for n in range(bench.SWEEP_POINTS)]
    holds = (0, bench.HOLD_OHM, 0)
    found = bench.impedance_matrices(echoed_ports("buffer", matrices, holds), "buffer", holds)
    assert len(found) == len(parameters.FREQUENCIES)
    for z, index in zip(found, bench.INDICES):
        assert numpy.allclose(z, matrices[index], rtol=1e-9, atol=0)


def test_impedance_matrices_refuse_a_missing_port():
    matrices = [numpy.linalg.inv(three_port(n)) for n in range(bench.SWEEP_POINTS)]
    log = echoed_ports("core", matrices, (0, 0, 0))
    log = "\n".join(line for line in log.splitlines() if not line.startswith('"core_32_'))
    with pytest.raises(bench.BenchError, match="core_32"):
        bench.impedance_matrices(log, "core", (0, 0, 0))


def test_port_runs_drive_one_port_at_a_time():
    text = bench.port_runs([("core", ("plane", "rfout", "vdd"), ("iport1", "iport2", "iport3"))])
    runs = text.split("ac ")
    assert len(runs) == 4
    for column, run in enumerate(runs[:3], start=1):
        for port in range(1, 4):
            assert f"alter @iport{port}[acmag] = {1 if port == column else 0}" in run
    assert all(f"alter @iport{port}[acmag] = 0" in runs[3] for port in range(1, 4))


def test_buffer_side_is_the_top_level_without_the_amplifier_and_input_network():
    definition, outer = bench.buffer_side()
    assert outer[0] == "rfout" and "vref" in outer and "rfin" not in outer
    assert "test_buffer" in definition and "powerdown" in definition
    assert " amplifier" not in definition and "input_network" not in definition


def test_buffer_side_refuses_a_line_on_rfin():
    text = (CASES_DIR / "blans_pad_device.sp").read_text()
    with pytest.raises(bench.BenchError, match="rfin"):
        bench.buffer_side(text)


def test_input_network_line_follows_its_ports():
    line = bench.input_network_line("input3", "pad3", "plane3", 3)
    assert line.split() == ["Xinput3", "pad3", "plane3", "0", "0", "vdd", "0", "0", "vdd", "0", "input_network"]


def test_record_band_is_2p36_to_2p5_ghz_in_10_mhz_steps():
    from benches import model_record
    band = model_record.frequencies()
    assert len(band) == 15
    assert band[0] == pytest.approx(2.36e9) and band[-1] == pytest.approx(2.5e9)
    assert band[1] - band[0] == pytest.approx(10e6)


@pytest.mark.parametrize("text", ["1 " * 14, "1 " * 16, "1 " * 14 + "nan", "1 " * 14 + "x"])
def test_record_refuses_a_short_or_garbled_sweep(text):
    from benches import model_record
    with pytest.raises(bench.BenchError):
        model_record.vector(text, "test")

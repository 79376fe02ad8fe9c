"""Parameters of the Verilog-A model of BLANS: its figures composed from the blocks, and the .model card.

Every two-port is in chain form with its noise referred to the input:

    [V1, I1] = T [V2, I2] + [e, i],     I2 leaving port 2,     C = <[e, i] [e, i]^H>  (one-sided)

so that a source of admittance Ys sees the noise current Ys e + i, and a cascade of two is
T = T1 T2, C = C1 + T1 C2 T1^H (Hillbrand and Russer).
"""

import cmath
import math
import re
from dataclasses import dataclass

import numpy

CASES = ("normal",) + tuple(f"state{state}" for state in range(6))
QUANTITIES = ("input_conductance", "input_susceptance", "rfout_gain_real", "rfout_gain_imag", "testout_gain_real",
              "testout_gain_imag", "fmin_db", "rn", "gopt", "bopt", "buffer_noise")
# The model holds its figures at three frequencies, named by these suffixes, and interpolates between them.
POINTS = ("low", "mid", "high")
FREQUENCIES = (2.36e9, 2.44e9, 2.5e9)
FREQUENCY = FREQUENCIES[1]
T0 = 290.0
BOLTZMANN = 1.380649e-23
TESTER_ADMITTANCE = 1 / 50.0
# The buffer's term is referred to a 50 ohm source at RFIN (see compose).
REFERENCE_SOURCE = 1 / 50.0


class ParameterError(Exception):
    pass


@dataclass
class TwoPort:
    """Chain matrix and input-referred noise correlation matrix at one frequency."""
    chain: numpy.ndarray
    noise: numpy.ndarray


def chain_from_impedance(z):
    """A = Z11/Z21, B = det Z/Z21, C = 1/Z21, D = Z22/Z21."""
    z = numpy.asarray(z, dtype=complex)
    return numpy.array([[z[0, 0], numpy.linalg.det(z)], [1, z[1, 1]]]) / z[1, 0]


def chain_from_admittance(y):
    """A = -Y22/Y21, B = -1/Y21, C = -det Y/Y21, D = -Y11/Y21."""
    y = numpy.asarray(y, dtype=complex)
    return -numpy.array([[y[1, 1], 1], [numpy.linalg.det(y), y[0, 0]]]) / y[1, 0]


def reduce(admittance, keep):
    """Admittance matrix on the nodes keep, with no current into the others (Kron reduction)."""
    admittance = numpy.asarray(admittance, dtype=complex)
    drop = [node for node in range(len(admittance)) if node not in keep]
    kept = admittance[numpy.ix_(keep, keep)]
    if not drop:
        return kept
    return kept - admittance[numpy.ix_(keep, drop)] @ numpy.linalg.solve(admittance[numpy.ix_(drop, drop)],
                                                                         admittance[numpy.ix_(drop, keep)])


def join(core, buffer):
    """Nodal admittance on (plane, RFOUT, supply, TESTOUT) of the core and the buffer, each given on
    (input, output, supply), joined at RFOUT and at the supply."""
    nodal = numpy.zeros((4, 4), dtype=complex)
    nodal[numpy.ix_((0, 1, 2), (0, 1, 2))] += core
    nodal[numpy.ix_((1, 3, 2), (1, 3, 2))] += buffer
    return nodal


def passive_noise(z, temp_k):
    """Noise of a passive network at temp_k from its loss: C_Z = 2 k T (Z + Z^H), then to chain form."""
    z = numpy.asarray(z, dtype=complex)
    impedance_noise = 2 * BOLTZMANN * temp_k * (z + z.conj().T)
    to_chain = numpy.array([[1, -z[0, 0] / z[1, 0]], [0, -1 / z[1, 0]]])
    return to_chain @ impedance_noise @ to_chain.conj().T


def passive(z, temp_k):
    return TwoPort(chain_from_impedance(z), passive_noise(z, temp_k))


def noise_pair(fmin_db, rn, gopt, bopt):
    """Gu, Gcor and Bcor of the pair (en, in = Ycor en + iu) for Fmin, Rn and Yopt, as model/blans.va has them."""
    fmin = 10 ** (fmin_db / 10)
    gcor = (fmin - 1) / (2 * rn) - gopt
    bcor = -bopt
    gu = rn * (gopt ** 2 - gcor ** 2)
    return gu, gcor, bcor


def noise_matrix(fmin_db, rn, gopt, bopt):
    """C from the noise parameters: <e e*> = 4 k T0 Rn, <i e*> = Ycor <e e*>, <i i*> = 4 k T0 (Gu + Rn |Ycor|^2)."""
    gu, gcor, bcor = noise_pair(fmin_db, rn, gopt, bopt)
    ycor = complex(gcor, bcor)
    scale = 4 * BOLTZMANN * T0
    return scale * numpy.array([[rn, rn * ycor.conjugate()], [rn * ycor, gu + rn * abs(ycor) ** 2]])


def noise_parameters(noise):
    """Fmin (dB), Rn, Gopt and Bopt of a correlation matrix; the inverse of noise_matrix."""
    scale = 4 * BOLTZMANN * T0
    rn = noise[0, 0].real / scale
    if not rn > 0:
        raise ParameterError(f"Rn = {rn:.4g} is not positive")
    ycor = noise[1, 0] / noise[0, 0]
    gu = (noise[1, 1].real - abs(ycor) ** 2 * noise[0, 0].real) / scale
    if gu < 0:
        raise ParameterError(f"Gu = {gu:.4g} S is negative")
    gopt = math.sqrt(gu / rn + ycor.real ** 2)
    fmin = 1 + 2 * rn * (ycor.real + gopt)
    return {"fmin_db": 10 * math.log10(fmin), "rn": rn, "gopt": gopt, "bopt": -ycor.imag}


def noisy(chain, fmin_db, rn, gopt, bopt):
    return TwoPort(numpy.asarray(chain, dtype=complex), noise_matrix(fmin_db, rn, gopt, bopt))


def shunt(admittance, noise_current=0.0):
    """A shunt admittance with a noise current of density noise_current (A^2/Hz) across it."""
    return TwoPort(numpy.array([[1, 0], [admittance, 1]], dtype=complex),
                   numpy.array([[0, 0], [0, noise_current]], dtype=complex))


def cascade(*stages):
    """T = T1 T2 ..., C = C1 + T1 C2 T1^H + ..."""
    total = stages[0]
    for stage in stages[1:]:
        total = TwoPort(total.chain @ stage.chain, total.noise + total.chain @ stage.noise @ total.chain.conj().T)
    return total


def input_admittance(two_port, load):
    (a, b), (c, d) = two_port.chain
    return (c + d * load) / (a + b * load)


def voltage_gain(two_port, load):
    """V2 over V1 with port 2 in the load."""
    (a, b), _ = two_port.chain
    return 1 / (a + b * load)


def noise_current(noise, source):
    """Density of Ys e + i, the noise current that a source of admittance Ys sees."""
    weights = numpy.array([source, 1])
    return float((weights @ noise @ weights.conj()).real)


def noise_factor_of(two_port, source):
    """F = 1 + <|Ys e + i|^2> / (4 k T0 Gs)."""
    return 1 + noise_current(two_port.noise, source) / (4 * BOLTZMANN * T0 * source.real)


def compose(network, core, buffer, temp_k, supply=None):
    """The model's figures for one case at one frequency.

    network is the passive impedance matrix of the state's input network (RFIN pad to core plane), core the
    core's TwoPort at the core plane with the mixer's 250 fF on RFOUT, and buffer the test buffer's TwoPort
    from RFOUT to TESTOUT in the case's mode, with the tester's 50 ohm left as its load.

    supply, when given, holds the admittance matrices of the core and the buffer on (input, output, supply).
    The gains and the input admittance then come from the two joined at RFOUT and at the supply, because the
    buffer's drain current returns through the core's supply bondwire and Ld into the tank. The noise still comes
    from the cascade, whose loss of that loop moves the noise parameters by far less than the gains.
    """
    bank = passive(network, temp_k)
    # The buffer loads RFOUT with its input admittance and the noise current it sends back into RFOUT.
    buffer_input = input_admittance(buffer, TESTER_ADMITTANCE)
    buffer_return = noise_current(buffer.noise, -buffer_input)
    to_rfout = cascade(bank, core, shunt(buffer_input, buffer_return))
    to_testout = cascade(bank, core, buffer)

    admittance = input_admittance(to_rfout, 0)
    rfout_gain = voltage_gain(to_rfout, 0)
    testout_gain = voltage_gain(to_testout, TESTER_ADMITTANCE)
    figures = noise_parameters(to_rfout.noise)
    # The model adds the buffer's own noise at TESTOUT uncorrelated with its input pair. It is the part of
    # TESTOUT's noise that the path to RFOUT leaves out, taken for a 50 ohm source at RFIN.
    source = REFERENCE_SOURCE
    extra = noise_current(to_testout.noise, source) - noise_current(to_rfout.noise, source)
    buffer_noise = abs(testout_gain) ** 2 * extra / abs(source + admittance) ** 2
    if buffer_noise < 0:
        raise ParameterError(f"TESTOUT's noise lies {-buffer_noise:.3g} V^2/Hz below RFOUT's")

    if supply is not None:
        nodal = join(*supply)
        tester = numpy.diag([0, 0, 0, TESTER_ADMITTANCE])
        to_rfout = cascade(bank, TwoPort(chain_from_admittance(reduce(nodal + tester, [0, 1])), core.noise))
        to_testout = cascade(bank, TwoPort(chain_from_admittance(reduce(nodal, [0, 3])), core.noise))
        admittance = input_admittance(to_rfout, 0)
        rfout_gain = voltage_gain(to_rfout, 0)
        testout_gain = voltage_gain(to_testout, TESTER_ADMITTANCE)
    figures |= {
        "input_conductance": admittance.real,
        "input_susceptance": admittance.imag,
        "rfout_gain_real": rfout_gain.real,
        "rfout_gain_imag": rfout_gain.imag,
        "testout_gain_real": testout_gain.real,
        "testout_gain_imag": testout_gain.imag,
        "buffer_noise": buffer_noise,
    }
    return figures


def pair_noise_factor(source, rn, gu, gcor, bcor):
    """F = 1 + Gu/Gs + Rn/Gs |Ys + Ycor|^2 for a source admittance Ys."""
    return 1 + gu / source.real + rn / source.real * abs(source + complex(gcor, bcor)) ** 2


def noise_factor(source, fmin_db, rn, gopt, bopt):
    """F = Fmin + Rn/Gs |Ys - Yopt|^2 for a source admittance Ys."""
    return 10 ** (fmin_db / 10) + rn / source.real * abs(source - complex(gopt, bopt)) ** 2


def check(figures):
    """Refuse a set of figures {case: {point: {quantity: value}}} that the model cannot hold."""
    for case in CASES:
        if case not in figures:
            raise ParameterError(f"no figures for {case}")
        for point in POINTS:
            values = figures[case].get(point)
            if values is None:
                raise ParameterError(f"no figures for {case} at {point}")
            unknown = sorted(set(values) - set(QUANTITIES))
            if unknown:
                raise ParameterError(f"{case}: unknown quantity {unknown[0]}")
            for quantity in QUANTITIES:
                value = values.get(quantity)
                if not (isinstance(value, (int, float)) and math.isfinite(value)):
                    raise ParameterError(f"{case} {point}: {quantity} is {value!r}, not a finite number")
            for quantity in ("rn", "gopt"):
                if not values[quantity] > 0:
                    raise ParameterError(f"{case} {point}: {quantity} = {values[quantity]:.4g} is not positive")
            if values["buffer_noise"] < 0 or values["fmin_db"] < 0:
                raise ParameterError(f"{case} {point}: negative buffer noise or Fmin")
            gu = noise_pair(values["fmin_db"], values["rn"], values["gopt"], values["bopt"])[0]
            # a pair with Gu < 0 would need a noise source of negative power
            if gu < 0:
                raise ParameterError(f"{case} {point}: Fmin - 1 exceeds 4 Rn Gopt, so Gu = {gu:.4g} S is negative")
        extra = sorted(set(figures[case]) - set(POINTS))
        if extra:
            raise ParameterError(f"{case}: unknown frequency point {extra[0]}")
    extra = sorted(set(figures) - set(CASES))
    if extra:
        raise ParameterError(f"unknown case {extra[0]}")


def model_card(name, figures, bias_resistance, frequencies=FREQUENCIES):
    """The .model card of module blans for figures {case: {point: {quantity: value}}}."""
    check(figures)
    if not (math.isfinite(bias_resistance) and bias_resistance > 0):
        raise ParameterError(f"bias resistance {bias_resistance!r} is not positive")
    if not (len(frequencies) == 3 and 0 < frequencies[0] < frequencies[1] < frequencies[2]):
        raise ParameterError(f"frequencies {frequencies!r} are not three rising values")
    heading = " ".join(f"frequency_{point}={frequency:.9g}" for point, frequency in zip(POINTS, frequencies))
    lines = [f".model {name} blans {heading} bias_resistance={bias_resistance:.9g}"]
    for case in CASES:
        for point in POINTS:
            lines.append("+ " + " ".join(f"{quantity}_{case}_{point}={figures[case][point][quantity]:.9e}"
                                         for quantity in QUANTITIES))
    return "\n".join(lines) + "\n"


def read_card(text):
    """Figures, bias resistance and frequencies back from a card that model_card wrote."""
    body = re.sub(r"\n\+", " ", text.strip())
    if not re.match(r"\.model\s+\S+\s+blans\s", body):
        raise ParameterError("not a .model card of module blans")
    pairs = dict(re.findall(r"(\w+)=(\S+)", body))
    try:
        values = {key: float(value) for key, value in pairs.items()}
        bias_resistance = values.pop("bias_resistance")
        frequencies = tuple(values.pop(f"frequency_{point}") for point in POINTS)
    except (ValueError, KeyError) as error:
        raise ParameterError(f"unreadable card: {error}") from None
    figures = {case: {point: {} for point in POINTS} for case in CASES}
    for key, value in values.items():
        match = re.fullmatch(r"(\w+)_(normal|state\d)_(low|mid|high)", key)
        if not match or match[2] not in figures:
            raise ParameterError(f"unknown parameter {key}")
        figures[match[2]][match[3]][match[1]] = value
    check(figures)
    return figures, bias_resistance, frequencies


def gamma(admittance, reference=50.0):
    return (1 / reference - admittance) / (1 / reference + admittance)


def phase_deg(value):
    return math.degrees(cmath.phase(value))

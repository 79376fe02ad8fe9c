"""Parameters of the Verilog-A model of BLANS: the noise pair and the .model card."""

import math
import re

CASES = ("normal",) + tuple(f"state{state}" for state in range(6))
QUANTITIES = ("input_conductance", "input_susceptance", "rfout_gain_real", "rfout_gain_imag", "testout_gain_real",
              "testout_gain_imag", "fmin_db", "rn", "gopt", "bopt", "buffer_noise")
FREQUENCY = 2.44e9
T0 = 290.0
BOLTZMANN = 1.380649e-23


class ParameterError(Exception):
    pass


def noise_pair(fmin_db, rn, gopt, bopt):
    """Gu, Gcor and Bcor of the pair (en, in = Ycor en + iu) for Fmin, Rn and Yopt, as model/blans.va has them."""
    fmin = 10 ** (fmin_db / 10)
    gcor = (fmin - 1) / (2 * rn) - gopt
    bcor = -bopt
    gu = rn * (gopt ** 2 - gcor ** 2)
    return gu, gcor, bcor


def pair_noise_factor(source, rn, gu, gcor, bcor):
    """F = 1 + Gu/Gs + Rn/Gs |Ys + Ycor|^2 for a source admittance Ys."""
    return 1 + gu / source.real + rn / source.real * abs(source + complex(gcor, bcor)) ** 2


def noise_factor(source, fmin_db, rn, gopt, bopt):
    """F = Fmin + Rn/Gs |Ys - Yopt|^2 for a source admittance Ys."""
    return 10 ** (fmin_db / 10) + rn / source.real * abs(source - complex(gopt, bopt)) ** 2


def check(figures):
    """Refuse a set of figures that the model cannot hold."""
    for case in CASES:
        if case not in figures:
            raise ParameterError(f"no figures for {case}")
        values = figures[case]
        unknown = sorted(set(values) - set(QUANTITIES))
        if unknown:
            raise ParameterError(f"{case}: unknown quantity {unknown[0]}")
        for quantity in QUANTITIES:
            value = values.get(quantity)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParameterError(f"{case}: {quantity} is {value!r}, not a finite number")
        for quantity in ("rn", "gopt"):
            if not values[quantity] > 0:
                raise ParameterError(f"{case}: {quantity} = {values[quantity]:.4g} is not positive")
        if values["buffer_noise"] < 0 or values["fmin_db"] < 0:
            raise ParameterError(f"{case}: negative buffer noise or Fmin")
        gu = noise_pair(values["fmin_db"], values["rn"], values["gopt"], values["bopt"])[0]
        # a pair with Gu < 0 would need a noise source of negative power
        if gu < 0:
            raise ParameterError(f"{case}: Fmin - 1 exceeds 4 Rn Gopt, so Gu = {gu:.4g} S is negative")
    extra = sorted(set(figures) - set(CASES))
    if extra:
        raise ParameterError(f"unknown case {extra[0]}")


def model_card(name, figures, bias_resistance, frequency=FREQUENCY):
    """The .model card of module blans for figures {case: {quantity: value}}."""
    check(figures)
    if not (math.isfinite(bias_resistance) and bias_resistance > 0):
        raise ParameterError(f"bias resistance {bias_resistance!r} is not positive")
    lines = [f".model {name} blans frequency={frequency:.9g} bias_resistance={bias_resistance:.9g}"]
    for case in CASES:
        lines.append("+ " + " ".join(f"{quantity}_{case}={figures[case][quantity]:.9e}" for quantity in QUANTITIES))
    return "\n".join(lines) + "\n"


def read_card(text):
    """Figures, bias resistance and frequency back from a card that model_card wrote."""
    body = re.sub(r"\n\+", " ", text.strip())
    if not re.match(r"\.model\s+\S+\s+blans\s", body):
        raise ParameterError("not a .model card of module blans")
    pairs = dict(re.findall(r"(\w+)=(\S+)", body))
    try:
        values = {key: float(value) for key, value in pairs.items()}
        bias_resistance = values.pop("bias_resistance")
        frequency = values.pop("frequency")
    except (ValueError, KeyError) as error:
        raise ParameterError(f"unreadable card: {error}") from None
    figures = {case: {} for case in CASES}
    for key, value in values.items():
        match = re.fullmatch(r"(\w+)_(normal|state\d)", key)
        if not match or match[2] not in figures:
            raise ParameterError(f"unknown parameter {key}")
        figures[match[2]][match[1]] = value
    check(figures)
    return figures, bias_resistance, frequency

"""Forward model for the tests: device noise parameters and a bank state to the tester's NF."""

import math
from dataclasses import dataclass

T0_K = 290.0
Z0_OHM = 50.0


@dataclass(frozen=True)
class Device:
    fmin_db: float
    rn: float
    gopt: float
    bopt: float

    @property
    def fmin(self):
        return 10.0 ** (self.fmin_db / 10.0)

    @property
    def yopt(self):
        return complex(self.gopt, self.bopt)

    @property
    def gamma_opt(self):
        zopt = 1.0 / self.yopt
        return (zopt - Z0_OHM) / (zopt + Z0_OHM)


TRUTH = Device(fmin_db=1.40, rn=22.0, gopt=0.014, bopt=0.007)


def noise_factor(device, ys):
    return device.fmin + device.rn / ys.real * abs(ys - device.yopt) ** 2


def measured_nf_db(core, ga, df_buffer, temp_k):
    """Friis: the bank as a passive loss at die temperature, then the core with the buffer's own term."""
    bank = 1.0 + (temp_k / T0_K) * (1.0 / ga - 1.0)
    return 10.0 * math.log10(bank + (core + df_buffer - 1.0) / ga)


def readings(device, tables, temp_k, susceptance_scale=1.0, gain_scale=1.0):
    """NF in dB for every state; the scales move the real bank away from its tables, as a corner does."""
    result = {}
    for state, row in tables.items():
        ys = complex(row.gs, row.bs * susceptance_scale)
        ga = min(row.ga * gain_scale, 1.0)
        result[state] = measured_nf_db(noise_factor(device, ys), ga, row.df_buffer, temp_k)
    return result


def matches(result, device):
    """True when an extraction agrees with a device within reading accuracy."""
    return (
        abs(result.fmin_db - device.fmin_db) <= 0.01
        and abs(result.rn - device.rn) <= 0.01 * device.rn
        and abs(result.gopt - device.gopt) <= 1e-4
        and abs(result.bopt - device.bopt) <= 1e-4
    )

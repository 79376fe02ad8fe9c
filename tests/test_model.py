"""The model's noise pair, its .model card and the bench's figures, without ngspice."""

import csv
import math
from pathlib import Path

import pytest

from benches import model as bench
from model import parameters

CASES_DIR = Path(__file__).resolve().parent / "cases"


def pair_rows():
    with open(CASES_DIR / "model_pair.csv") as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def figures():
    with open(CASES_DIR / "model_figures.csv") as handle:
        return {row.pop("case"): {key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)}


@pytest.mark.parametrize("row", pair_rows())
def test_noise_factor_against_hand_figures(row):
    source = complex(row["gs"], row["bs"])
    values = row["fmin_db"], row["rn"], row["gopt"], row["bopt"]
    assert parameters.noise_factor(source, *values) == pytest.approx(row["factor"], abs=1e-6)
    pair = parameters.noise_pair(*values)
    assert parameters.pair_noise_factor(source, row["rn"], *pair) == pytest.approx(row["factor"], abs=1e-6)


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


def test_card_round_trip():
    written = parameters.model_card("blans_model", figures(), 4563.9)
    read, bias_resistance, frequency = parameters.read_card(written)
    assert bias_resistance == pytest.approx(4563.9)
    assert frequency == pytest.approx(2.44e9)
    for case, values in figures().items():
        for quantity, value in values.items():
            assert read[case][quantity] == pytest.approx(value, rel=1e-8, abs=1e-30)


def test_card_holds_every_parameter_of_the_module_once():
    written = parameters.model_card("blans_model", figures(), 4563.9)
    names = [pair.split("=")[0] for pair in written.split() if "=" in pair]
    assert len(names) == len(set(names)) == 2 + len(parameters.CASES) * len(parameters.QUANTITIES)
    source = (Path(__file__).resolve().parent.parent / "model" / "blans.va").read_text()
    for name in names:
        assert f"parameter real {name} " in source


@pytest.mark.parametrize("change", [
    ("state3", "rn", -1.0),
    ("state3", "gopt", 0.0),
    ("normal", "fmin_db", float("nan")),
    ("state5", "buffer_noise", -1e-20),
    ("state0", "fmin_db", 10.0),
])
def test_card_refuses_figures_the_model_cannot_hold(change):
    values = figures()
    case, quantity, value = change
    values[case][quantity] = value
    with pytest.raises(parameters.ParameterError):
        parameters.model_card("blans_model", values, 4563.9)


def test_card_refuses_a_missing_case_or_quantity():
    values = figures()
    del values["state4"]
    with pytest.raises(parameters.ParameterError, match="state4"):
        parameters.model_card("blans_model", values, 4563.9)
    values = figures()
    del values["state1"]["bopt"]
    with pytest.raises(parameters.ParameterError, match="bopt"):
        parameters.model_card("blans_model", values, 4563.9)


def test_short_card_is_refused():
    with pytest.raises(parameters.ParameterError):
        parameters.read_card((CASES_DIR / "model_card_short.inc").read_text())


def synthetic_fixture(values):
    """What the transistor runs would print for a device with these figures, with 0.5 V at RFIN."""
    rfin = complex(0.5, -0.1)
    admittance = complex(values["input_conductance"], values["input_susceptance"])
    rfout = complex(values["rfout_gain_real"], values["rfout_gain_imag"]) * rfin
    testout = complex(values["testout_gain_real"], values["testout_gain_imag"]) * rfin
    return {"rfin": rfin, "admittance": admittance, "rfout": rfout, "testout": testout}


def test_derive_recovers_a_known_device():
    known = figures()
    impedances, inductance, capacitances = bench.noise_grid.sources(bench.GRID)
    admittances = [1 / (z.real + 1j * (bench.OMEGA * inductance - 1 / (bench.OMEGA * c)))
                   for z, c in zip(impedances, capacitances)]
    fixture, factors = {}, {}
    for case, values in known.items():
        noise = values["fmin_db"], values["rn"], values["gopt"], values["bopt"]
        factors[case] = [parameters.noise_factor(y, *noise) for y in admittances]
        fixture[case] = synthetic_fixture(values)
        source = 1 / complex(50.1, bench.OMEGA * 1e-9)
        fixture[case]["nf_rfout"] = 10 * math.log10(parameters.noise_factor(source, *noise))
        if case != "normal":
            # the buffer's noise at TESTOUT, referred to the 50 ohm source
            excess = values["buffer_noise"] / (4 * parameters.BOLTZMANN * parameters.T0 * 50
                                                * abs(fixture[case]["testout"]) ** 2)
            fixture[case]["nf_testout"] = 10 * math.log10(10 ** (fixture[case]["nf_rfout"] / 10) + excess)
    derived, residual = bench.derive(fixture, admittances, factors)
    assert residual < 1e-9
    for case, values in known.items():
        for quantity, value in values.items():
            assert derived[case][quantity] == pytest.approx(value, rel=1e-6, abs=1e-24), (case, quantity)


def test_derive_refuses_testout_below_rfout():
    known = figures()
    fixture = {case: synthetic_fixture(values) | {"nf_rfout": 2.6, "nf_testout": 2.7} for case, values in known.items()}
    fixture["state2"]["nf_testout"] = 2.5
    impedances, inductance, capacitances = bench.noise_grid.sources(bench.GRID)
    admittances = [1 / (z.real + 1j * (bench.OMEGA * inductance - 1 / (bench.OMEGA * c)))
                   for z, c in zip(impedances, capacitances)]
    factors = {case: [parameters.noise_factor(y, 2.0, 10.0, 0.02, 0.0) for y in admittances] for case in known}
    with pytest.raises(bench.BenchError, match="state2"):
        bench.derive(fixture, admittances, factors)


@pytest.mark.parametrize("log, name", [
    ("nf_db = 2.5\nnf_db = 2.6\n", "nf_db"),
    ("nf_db = nan\n", "nf_db"),
    ("other = 1\n", "nf_db"),
    ("nf_db = 2.5x\n", "nf_db"),
])
def test_printed_refuses_a_missing_or_garbled_value(log, name):
    with pytest.raises(bench.BenchError):
        bench.printed(log, name)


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

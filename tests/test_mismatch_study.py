"""The mismatch study's netlist rewriting, log reading and summary."""

import math
from pathlib import Path

import pytest

from benches import mismatch_study as study

CASES = Path(__file__).resolve().parent / "cases"


def frozen_lines(keep):
    text = study.freeze((CASES / "mismatch_cells.sp").read_text(), keep)
    return text.splitlines()


def line_of(lines, name):
    return next(line for line in lines if line.startswith(name + " "))


def test_freeze_all_but_the_kept_devices():
    lines = frozen_lines({("bank", "cap_cmim")})

    # Kept: the bank's MIM, and its comment stays a comment
    assert "mm_ok" not in line_of(lines, "Xcap")
    # Frozen: the switch, the gate resistor before its continuation, the core's devices
    assert line_of(lines, "XMswitch").endswith(" mm_ok=0")
    assert line_of(lines, "Xgate").endswith(" mm_ok=0")
    assert line_of(lines, "XM1").endswith(" mm_ok=0")
    assert line_of(lines, "Xtank").endswith(" mm_ok=0")
    # Not a device with mismatch
    assert "mm_ok" not in line_of(lines, "Xwire")


def test_freeze_puts_the_flag_before_an_inline_comment():
    line = line_of(frozen_lines(set()), "Xcap")
    assert line.index("mm_ok=0") < line.index("$")


def test_freeze_counts():
    text = (CASES / "mismatch_cells.sp").read_text()
    assert study.freeze(text, set()).count("mm_ok=0") == 5
    assert study.freeze(text, study.kept_pairs("all")).count("mm_ok=0") == 0
    assert study.freeze(text, study.kept_pairs("only_core")).count("mm_ok=0") == 3
    assert study.freeze(text, study.kept_pairs("only_bank_switches")).count("mm_ok=0") == 4
    assert study.freeze(text, study.kept_pairs("without_core")).count("mm_ok=0") == 2
    assert study.freeze(text, study.kept_pairs("without_bank_switches")).count("mm_ok=0") == 1


def test_unknown_configuration_fails():
    with pytest.raises(study.StudyError):
        study.kept_pairs("only_mixer")
    with pytest.raises(study.StudyError):
        study.kept_pairs("core")


def test_freeze_refuses_a_flag_already_set():
    with pytest.raises(study.StudyError):
        study.freeze(".subckt a x y\nXc x y cap_cmim w=4u l=4u mm_ok=1\n.ends a\n", set())


def test_freeze_refuses_a_block_in_no_group():
    with pytest.raises(study.StudyError):
        study.freeze(".subckt bank_arm x y\nXc x y cap_cmim w=4u l=4u\n.ends bank_arm\n", set())


def test_freeze_refuses_an_unreadable_instance():
    with pytest.raises(study.StudyError):
        study.freeze(".subckt a x y\nXc\n.ends a\n", set())


def test_header_sets_the_seed_and_the_mismatch_sections():
    text = study.header(7)
    assert ".option seed=7" in text
    assert text.count("_mismatch") == 5


def test_read_figures():
    figures = study.read_figures((CASES / "extract_log_good.txt").read_text())
    assert figures == {"fmin_error_db": 0.00417, "gamma_opt_error": 0.00216}


@pytest.mark.parametrize("case", ["extract_log_missing.txt", "extract_log_nan.txt"])
def test_read_figures_refuses_a_missing_or_garbled_figure(case):
    with pytest.raises(study.StudyError):
        study.read_figures((CASES / case).read_text())


def test_read_figures_refuses_a_repeated_figure():
    with pytest.raises(study.StudyError):
        study.read_figures("fmin_error_db = 0.01\nfmin_error_db = 0.02\ngamma_opt_error = 0.01\n")


def test_rms_known_answer():
    assert study.rms([0.03, 0.04]) == pytest.approx(math.sqrt(0.00125))
    assert study.rms([0.06]) == pytest.approx(0.06)
    with pytest.raises(study.StudyError):
        study.rms([])


def runs(values):
    return {seed: {"fmin_error_db": v, "gamma_opt_error": v / 10} for seed, v in enumerate(values, start=1)}


def results(core, bank, without_core, without_bank):
    return {"all": runs([0.05, 0.07]), "only_core": runs(core), "only_bank_mims": runs(bank),
            "without_core": runs(without_core), "without_bank_mims": runs(without_bank), "none": runs([0.004, 0.004])}


@pytest.mark.parametrize("core, bank, without_core, without_bank, expected", [
    ([0.06, 0.02], [0.01, 0.03], [0.004, 0.005], [0.05, 0.07], ("core", "core")),
    ([0.01, 0.03], [0.06, 0.02], [0.05, 0.07], [0.004, 0.005], ("bank_mims", "bank_mims")),
    ([0.004, 0.005], [0.004, 0.004], [0.004, 0.005], [0.05, 0.07], ("core", "core")),
])
def test_main_contributor_in_both_orders(core, bank, without_core, without_bank, expected):
    rows = study.summarise(results(core, bank, without_core, without_bank))
    assert study.main_contributor(rows) == expected


def test_summary_names_the_worst_seed():
    rows = study.summarise(results([0.02, 0.06], [0.01, 0.01], [0.01, 0.01], [0.01, 0.01]))
    rms, worst, seed = rows["only_core"]["fmin_error_db"]
    assert worst == pytest.approx(0.06)
    assert seed == 2
    assert rms == pytest.approx(math.sqrt((0.02 ** 2 + 0.06 ** 2) / 2))


def test_main_contributor_needs_a_single_group_run():
    rows = study.summarise({"all": {1: {"fmin_error_db": 0.05, "gamma_opt_error": 0.005}}})
    with pytest.raises(study.StudyError):
        study.main_contributor(rows)

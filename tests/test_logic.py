"""The logic bench's runner: it prints figures only from a whole, unambiguous log, and fails on a broken design."""

from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"
NAMES = ("checks", "failures")


def read(name):
    return (CASES / name).read_text()


def test_good_log():
    assert logic.figures(read("logic_log_good.txt"), NAMES) == {"checks": 255, "failures": 0}


@pytest.mark.parametrize("case", ["logic_log_missing.txt", "logic_log_twice.txt", "logic_log_unfinished.txt",
                                  "logic_log_text.txt"])
def test_bad_log(case):
    with pytest.raises(logic.BenchError):
        logic.figures(read(case), NAMES)


def test_broken_design(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "DESIGN", CASES / "sequencer_broken.sv")
    top, source, names = logic.BENCHES[0]
    with pytest.raises(logic.BenchError):
        logic.simulate(top, source, names, tmp_path)


def test_runner_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "DESIGN", CASES / "sequencer_broken.sv")
    assert logic.main() == 1


# Failing sequencers: the benches must count their faults, and the runner must print them.
FAILING = {
    "sequencer_sync_reset.sv": {"failures": 12, "reset_unknowns": 40},
    "sequencer_stuck.sv": {"failures": 46, "reset_unknowns": 0},
}


@pytest.mark.parametrize("case", sorted(FAILING))
def test_failing_design(tmp_path, monkeypatch, case):
    monkeypatch.setattr(logic, "DESIGN", CASES / case)
    counted = {}
    for top, source, names in logic.BENCHES:
        counted.update(logic.simulate(top, source, names, tmp_path))
    assert {name: counted[name] for name in FAILING[case]} == FAILING[case]


@pytest.mark.parametrize("case", sorted(FAILING))
def test_runner_prints_failures(tmp_path, monkeypatch, capsys, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "DESIGN", CASES / case)
    assert logic.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["failures"]) + int(printed["reset_unknowns"]) > 0

"""The flow script's figure readers on the logs in tests/cases."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def read(name):
    return (CASES / name).read_text()


def test_route_violations_after_last_iteration():
    assert run_flow.route_violations(read("flow_route_complete.log")) == 0


def test_unfinished_route_fails():
    with pytest.raises(run_flow.FigureError, match="did not complete"):
        run_flow.route_violations(read("flow_route_unfinished.log"))


def test_route_without_count_fails():
    text = "\n".join(line for line in read("flow_route_complete.log").splitlines() if "Number of violations" not in line)
    with pytest.raises(run_flow.FigureError, match="no violation count"):
        run_flow.route_violations(text)


def test_worst_slacks():
    assert run_flow.worst_slacks(read("flow_timing_complete.log")) == (99.44, 0.1821)


def test_missing_hold_fails():
    with pytest.raises(run_flow.FigureError, match="worst min slack"):
        run_flow.worst_slacks(read("flow_timing_no_hold.log"))


def test_infinite_slack_fails():
    text = read("flow_timing_complete.log").replace("worst slack max 99.4400", "worst slack max INF")
    with pytest.raises(run_flow.FigureError, match="not finite"):
        run_flow.worst_slacks(text)


def test_unconstrained_endpoints_fail():
    text = "Warning: There are 8 unconstrained endpoints.\n" + read("flow_timing_complete.log")
    with pytest.raises(run_flow.FigureError, match="unconstrained endpoints"):
        run_flow.worst_slacks(text)

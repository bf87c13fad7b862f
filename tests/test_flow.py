from pathlib import Path

import pytest

from mesrx import flow
from mesrx.flow import FlowError, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"


def test_worst_slacks():
    text = (CASES / "flow_timing_slow.rpt").read_text()
    assert worst_slack(text, "max") == pytest.approx(-1.1282)
    assert worst_slack(text, "min") == pytest.approx(0.1095)


def test_unconstrained_slack_fails():
    text = (CASES / "flow_timing_unconstrained.rpt").read_text()
    with pytest.raises(FlowError, match="not a number"):
        worst_slack(text, "max")


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max -0.1\nworst slack max 0.2\n"])
def test_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "max")


def test_last_violation_count():
    assert route_violations((CASES / "flow_route.log").read_text()) == 3


def test_unfinished_routing_fails():
    with pytest.raises(FlowError, match="did not complete"):
        route_violations((CASES / "flow_route_unfinished.log").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_failed_command_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        flow.run_logged(["false"], tmp_path / "run.log", 1, {"PATH": "/usr/bin:/bin"}, tmp_path)


def test_time_out_fails(tmp_path):
    with pytest.raises(FlowError, match="timed out"):
        flow.run_logged(["sleep", "5"], tmp_path / "run.log", 0.01, {"PATH": "/usr/bin:/bin"}, tmp_path)


def test_missing_results_fail(tmp_path):
    env = {"PDK_ROOT": str(tmp_path)}
    with pytest.raises(FlowError, match="missing"):
        flow.time_corner("slow", tmp_path / "results", tmp_path, env)


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit) as stop:
        flow.main(["--work", str(tmp_path)])
    assert "FLOW_HOME" in str(stop.value.code)

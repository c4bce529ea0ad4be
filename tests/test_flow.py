# ---------------------------------------------------------------------------
# test_flow.py   readers of the sequencer flow's reports
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from viomonitor.flow import FlowError, read_route_violations, read_slack, worst_slack

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Timing output
# ---------------------------------------------------------------------------
def test_slack_known_answer():
    slack = read_slack((CASES / "flow_sta.log").read_text())
    assert slack["setup"] == pytest.approx(46.4276, abs=1e-4)
    assert slack["hold"] == pytest.approx(-0.0312, abs=1e-6)


def test_worst_slack_either_order():
    cold = {"setup": 46.4, "hold": 0.90}
    hot = {"setup": 46.9, "hold": 0.84}
    for runs in ([cold, hot], [hot, cold]):
        assert worst_slack(runs) == {"setup": 46.4, "hold": 0.84}


def test_slack_missing_hold_fails():
    with pytest.raises(FlowError, match="hold"):
        read_slack("setup_slack_ns = 46.4\n")


def test_slack_garbled_fails():
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = INF\nhold_slack_ns = 0.9\n")
    with pytest.raises(FlowError):
        read_slack("setup_slack_ns = 1e30\nhold_slack_ns = 0.9\n")


def test_no_timing_run_fails():
    with pytest.raises(FlowError):
        worst_slack([])


# ---------------------------------------------------------------------------
# Route log
# ---------------------------------------------------------------------------
def test_route_violations_known_answer():
    found = read_route_violations((CASES / "flow_route.log").read_text())
    assert found == {"drc": 2, "antenna_nets": 1, "antenna_pins": 4}


def test_route_log_without_count_fails():
    text = (CASES / "flow_route.log").read_text()
    without_drc = "\n".join(line for line in text.splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="violation count"):
        read_route_violations(without_drc)
    without_pins = "\n".join(line for line in text.splitlines() if "ANT-0001" not in line)
    with pytest.raises(FlowError, match="antenna pin"):
        read_route_violations(without_pins)

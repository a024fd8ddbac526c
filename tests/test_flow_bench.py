import json
from pathlib import Path

import pytest

from lna.flow_bench import corner_slacks, route_violations, worst
from lna.testbench import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
# Setup is worst at slow and hold at fast, so each worst comes from a different corner.

@pytest.mark.parametrize("name", ["flow_corner_slack.rpt", "flow_corner_slack_reversed.rpt"])
def test_worst_slack_of_either_corner(name):
    slacks = corner_slacks(case(name))
    assert slacks["slow"] == {"setup": 9.9662, "hold": 0.3038}
    assert slacks["fast"] == {"setup": 10.0017, "hold": 0.1272}
    assert worst(slacks, "setup") == ("slow", 9.9662)
    assert worst(slacks, "hold") == ("fast", 0.1272)


def test_negative_slack_is_the_worst():
    slacks = corner_slacks("slow setup_ns 2.5 hold_ns -0.0400\nfast setup_ns -1.25 hold_ns 0.0200\n")
    assert worst(slacks, "setup") == ("fast", -1.25)
    assert worst(slacks, "hold") == ("slow", -0.04)


def test_route_violations_add_drc_errors_and_antenna_nets():
    counts = route_violations(json.loads(case("flow_route_metrics.json")))
    assert counts == {"route_drc_errors": 3, "antenna_nets": 1}


# MISSING OR GARBLED

def test_missing_corner_fails():
    with pytest.raises(BenchError, match="no slack for fast"):
        corner_slacks(case("flow_corner_slack_one_corner.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="garbled"):
        corner_slacks(case("flow_corner_slack_garbled.rpt"))


@pytest.mark.parametrize("text", [
    "",
    "slow setup_ns 9.9 hold_ns 0.3\nslow setup_ns 9.9 hold_ns 0.3\nfast setup_ns 9.9 hold_ns 0.3\n",
    "slow setup_ns 9.9 hold_ns 0.3\nfast setup_ns 9.9 hold_ns 0.3\ntypical setup_ns 9.9 hold_ns 0.3\n",
    "slow setup_ns 9.9 hold_ns 0.3\nfast setup_ns 9.9 hold_ns nan\n",
    "slow setup_ns 9.9 hold_ns 0.3\nfast setup 9.9 hold 0.3\n",
])
def test_incomplete_or_odd_report_fails(text):
    with pytest.raises(BenchError):
        corner_slacks(text)


def test_unconstrained_slack_fails():
    with pytest.raises(BenchError, match="no path was timed"):
        corner_slacks(case("flow_corner_slack_unconstrained.rpt"))


def test_missing_route_metric_fails():
    with pytest.raises(BenchError, match="drc_errors"):
        route_violations(json.loads(case("flow_route_metrics_no_drc.json")))


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_route_metric_that_is_not_a_count_fails(value):
    metrics = {"detailedroute__route__drc_errors": value, "detailedroute__antenna__violating__nets": 0}
    with pytest.raises(BenchError, match="not a count"):
        route_violations(metrics)

from pathlib import Path

import pytest

from flow import route_violations, slacks, worst_slack
from spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# slack from the timing script

def test_slacks_of_the_slow_corner():
    assert slacks(read("flow_sta_slow.log")) == pytest.approx((7.1611, 0.2946))


def test_worst_slack_takes_hold_when_hold_is_worse():
    assert worst_slack(read("flow_sta_slow.log")) == pytest.approx(0.2946)


def test_worst_slack_takes_setup_when_setup_is_worse():
    assert worst_slack(read("flow_sta_setup_worse.log")) == pytest.approx(-0.3120)


def test_unconstrained_slack_fails():
    with pytest.raises(SimulationError):
        slacks(read("flow_sta_unconstrained.log"))


def test_missing_hold_fails():
    with pytest.raises(SimulationError):
        slacks(read("flow_sta_no_hold.log"))


def test_no_endpoints_fails():
    with pytest.raises(SimulationError):
        slacks(read("flow_sta_no_endpoints.log"))


def test_error_in_timing_run_fails():
    with pytest.raises(SimulationError):
        slacks("[ERROR STA-0164] nokit.spef line 1, syntax error\n" + read("flow_sta_slow.log"))


def test_empty_timing_log_fails():
    with pytest.raises(SimulationError):
        slacks(read("empty.txt"))


# detailed-routing violations

def test_clean_route():
    assert route_violations(read("flow_route.log"), read("flow_route.json"), read("empty.txt")) == 0


def test_route_with_violations_takes_the_last_iteration():
    count = route_violations(read("flow_route_open.log"), read("flow_route_open.json"),
                             read("flow_route_drc_open.rpt"))
    assert count == 3


def test_route_sources_disagreeing_fail():
    with pytest.raises(SimulationError):
        route_violations(read("flow_route_open.log"), read("flow_route.json"), read("flow_route_drc_open.rpt"))
    with pytest.raises(SimulationError):
        route_violations(read("flow_route.log"), read("flow_route.json"), read("flow_route_drc_open.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(SimulationError):
        route_violations(read("empty.txt"), read("flow_route.json"), read("empty.txt"))


def test_route_metrics_without_count_fail():
    with pytest.raises(SimulationError):
        route_violations(read("flow_route.log"), read("flow_route_no_count.json"), read("empty.txt"))
    with pytest.raises(SimulationError):
        route_violations(read("flow_route.log"), read("ctrl_garbled.log"), read("empty.txt"))

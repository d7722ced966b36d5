import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# TIMING

def test_corner_timing_in_ns():
    corner, setup, hold = flow.corner_timing(case("flow_timing_slow.log"))
    assert corner == "slow"
    assert setup == pytest.approx(0.0125)
    assert hold == pytest.approx(0.03025)


def test_time_unit_scales_the_slack():
    text = case("flow_timing_slow.log").replace(" time 1ps", " time 1ns")
    assert flow.corner_timing(text)[1] == pytest.approx(12.5)


def test_worst_of_two_corners_either_order():
    slow, fast = case("flow_timing_slow.log"), case("flow_timing_fast.log")
    for sessions in ([slow, fast], [fast, slow]):
        setup, hold, corners = flow.worst_slacks(sessions)
        assert setup == pytest.approx(0.0125)      # slow
        assert hold == pytest.approx(-0.004)       # fast
        assert corners == 2


def test_corners_are_counted_not_assumed():
    assert flow.worst_slacks([case("flow_timing_slow.log")])[2] == 1
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([case("flow_timing_slow.log")] * 2)
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([])


@pytest.mark.parametrize("name", ["flow_timing_no_hold.log", "flow_timing_garbled.log"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(flow.ReportError):
        flow.corner_timing(case(name))


def test_missing_units_fail():
    text = case("flow_timing_fast.log").replace(" time 1ps\n", "")
    with pytest.raises(flow.ReportError):
        flow.corner_timing(text)


# DERATE

def test_derate_as_written_back():
    assert flow.derate_pct(case("flow_constraints.sdc")) == pytest.approx(5.0)


def test_derate_is_the_least_of_cells_and_nets():
    assert flow.derate_pct(case("flow_constraints_split.sdc")) == pytest.approx(3.0)
    reversed_lines = "\n".join(reversed(case("flow_constraints_split.sdc").splitlines()))
    assert flow.derate_pct(reversed_lines) == pytest.approx(3.0)


def test_derate_missing_on_nets_fails():
    with pytest.raises(flow.ReportError):
        flow.derate_pct(case("flow_constraints_cells_only.sdc"))
    with pytest.raises(flow.ReportError):
        flow.derate_pct("create_clock -name clk_2g -period 500 [get_ports clk_2g]\n")


# ROUTING AND ANTENNAS

def test_route_violations_of_the_last_pass():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_route_report_must_agree_with_the_log():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("flow_route.log"), "")


def test_unfinished_route_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("flow_route_unfinished.log"), case("flow_route_drc.rpt"))


def test_antennas_and_design_figures():
    assert flow.antenna_violations(case("flow_timing_slow.log")) == (0, 0)
    text = case("flow_timing_slow.log").replace("Found 0 net", "Found 3 net").replace("Found 0 pin", "Found 4 pin")
    assert flow.antenna_violations(text) == (3, 4)
    assert flow.design_figures(case("flow_timing_slow.log")) == (11873, pytest.approx(2726.71))


def test_missing_antenna_report_fails():
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(case("flow_timing_fast.log"))

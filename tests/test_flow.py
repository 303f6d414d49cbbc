# ---------------------------------------------------------------------------
# test_flow.py: slack, routing and power readers of the flow bench
# ---------------------------------------------------------------------------
import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def case_without(name, part):
    return "\n".join(line for line in case(name).splitlines() if part not in line)


def corner(setup_ps, hold_ps):
    return {"setup_slack_ps": setup_ps, "hold_slack_ps": hold_ps,
            "cells": 3481, "area_um2": 397.4, "core_um2": 780.9}


# ---------------------------------------------------------------- timing results

def test_results_are_read_from_the_timing_log():
    values = flow.read_results(case("timing_slow.log"), "timing_slow.log")
    assert values["setup_slack_ps"] == pytest.approx(501.352, abs=1e-3)
    assert values["hold_slack_ps"] == pytest.approx(88.963, abs=1e-3)
    assert values["cells"] == 3481
    assert values["core_um2"] == pytest.approx(780.9048)


def test_untimed_design_fails():
    # worst_slack_cmd gives INF, 1e30 s, when no path is timed
    text = case("timing_slow.log").replace("501.3524040364814", "1e+42")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.read_results(text, "timing_slow.log")


def test_missing_result_fails():
    text = case("timing_slow.log").replace("result hold_slack_ps", "hold_slack_ps")
    with pytest.raises(flow.FlowError, match="hold_slack_ps"):
        flow.read_results(text, "timing_slow.log")


def test_garbled_result_fails():
    text = case("timing_slow.log").replace("result cells 3481", "result cells 3481x")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.read_results(text, "timing_slow.log")


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.read_results("", "timing_fast.log")


# ---------------------------------------------------------------- worst over corners

def test_slack_is_given_in_ns():
    figures = flow.slack_figures({"slow": corner(501.4, 89.0), "fast": corner(861.1, 15.3)})
    assert figures["setup_slack_ns"] == pytest.approx(0.5014)
    assert figures["hold_slack_ns"] == pytest.approx(0.0153)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.089)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    values = {"slow": corner(120.0, -4.0), "fast": corner(-30.0, 60.0)}
    figures = flow.slack_figures({name: values[name] for name in order})
    assert figures["setup_slack_ns"] == pytest.approx(-0.030)
    assert figures["hold_slack_ns"] == pytest.approx(-0.004)


# ---------------------------------------------------------------- routing

def test_clean_route_counts_the_last_iteration():
    assert flow.route_violations(case("route_clean.log"), "") == 0
    assert flow.route_violations(case("route_whole.log"), "") == 0


def test_violations_left_agree_with_the_report():
    assert flow.route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 3


def test_log_and_report_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="report"):
        flow.route_violations(case("route_left.log"), "")
    with pytest.raises(flow.FlowError, match="report"):
        flow.route_violations(case("route_clean.log"), case("route_left_drc.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.route_violations(case("route_cut.log"), "")


def test_route_log_without_a_count_fails():
    text = case_without("route_clean.log", "Number of")
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(text, "")


def test_garbled_count_fails():
    text = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.route_violations(text, "")


# ---------------------------------------------------------------- router's effort

def test_every_kind_of_iteration_is_counted():
    assert flow.router_iterations(case("route_whole.log")) == 6
    assert flow.router_iterations(case("route_clean.log")) == 4


def test_iterations_are_counted_from_their_heads_alone():
    text = case_without("route_whole.log", "Completing")
    text = text.replace("[INFO DRT-0199]   Number of violations = 405.\n", "")
    assert flow.router_iterations(text) == 6


def test_iterations_of_an_unfinished_route_fail():
    with pytest.raises(flow.FlowError, match="did not finish"):
        flow.router_iterations(case("route_cut.log"))


def test_route_log_without_iterations_fails():
    text = case_without("route_whole.log", "DRT-0195")
    with pytest.raises(flow.FlowError, match="no iterations"):
        flow.router_iterations(text)


@pytest.mark.parametrize("reader, line, garbled", [
    (flow.router_iterations, "Start 5th stubborn", "Start 5h stubborn"),
    (flow.router_iterations, "4th guides tiles iteration.", "4th guides tiles iter"),
    (flow.routed_nets, "2580", "25BO"),
    (flow.routed_nets, "2580", "2580."),
])
def test_garbled_iteration_or_count_of_nets_fails(reader, line, garbled):
    with pytest.raises(flow.FlowError, match="garbled"):
        reader(case("route_whole.log").replace(line, garbled))


def test_iteration_lost_from_the_log_fails():
    text = case_without("route_whole.log", "Start 2nd")
    with pytest.raises(flow.FlowError, match="iteration 2 is logged as 'Start 3rd"):
        flow.router_iterations(text)


def test_nets_are_read_from_the_design_summary():
    assert flow.routed_nets(case("route_whole.log")) == 2580


def test_route_log_without_a_count_of_nets_fails():
    text = case("route_whole.log").replace("Number of nets:", "Number of net:")
    with pytest.raises(flow.FlowError, match="0 counts of nets"):
        flow.routed_nets(text)
    with pytest.raises(flow.FlowError, match="0 counts of nets"):
        flow.routed_nets(case("route_clean.log"))


def test_second_count_of_nets_fails():
    text = case("route_whole.log").replace("Number of snets:", "Number of nets:")
    with pytest.raises(flow.FlowError, match="2 counts of nets"):
        flow.routed_nets(text)


def test_design_without_nets_fails():
    text = case("route_whole.log").replace("2580", "0")
    with pytest.raises(flow.FlowError, match="no nets"):
        flow.routed_nets(text)


# ---------------------------------------------------------------- power

def test_power_is_read_in_watts_and_given_in_mw():
    values = flow.read_results(case("timing_slow.log"), "timing_slow.log")
    assert values["power_w"] == pytest.approx(4.455e-4, rel=1e-3)
    figures = flow.power_figures({"slow": {"power_w": 4.4e-4}, "fast": {"power_w": 7.1e-4}})
    assert figures == pytest.approx({"power_slow_mw": 0.44, "power_fast_mw": 0.71})


def test_timing_log_without_power_fails():
    text = case("timing_slow.log").replace("result power_w", "power_w")
    with pytest.raises(flow.FlowError, match="power_w"):
        flow.read_results(text, "timing_slow.log")


def test_garbled_power_fails():
    text = case("timing_slow.log").replace("0.00044549411255866283", "0.000445x")
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.read_results(text, "timing_slow.log")

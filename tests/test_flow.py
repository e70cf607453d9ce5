import json

import pytest

from binnacle import flow


# FIGURES FROM A TOOL'S OUTPUT

SLACK_LOG = """[INFO ORD-0030] Using 1 thread(s).
Startpoint: chop$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
setup_slack_ns = 8.0418
hold_slack_ns = 0.9838
"""


def test_slack_log_gives_its_two_slacks():
    assert flow.values(SLACK_LOG, ["setup_slack_ns", "hold_slack_ns"]) == {"setup_slack_ns": 8.0418, "hold_slack_ns": 0.9838}


def test_negative_and_exponent_figures_read_back():
    text = "hold_slack_ns = -0.125\npower_uw = 2.3e+01\n"
    assert flow.values(text, ["hold_slack_ns", "power_uw"]) == {"hold_slack_ns": -0.125, "power_uw": 23.0}


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 8.0418\n", "setup_slack_ns = 8.0\nhold_slack_ns = INF\n",
                                  "setup_slack_ns = 8.0\nhold_slack_ns = 0.9 ns\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(ValueError):
        flow.values(text, ["setup_slack_ns", "hold_slack_ns"])


# FLOW VARIABLES

def test_flow_variables_are_read_from_print_lines():
    text = ("RESULTS_DIR: /w/results/sky130hd/controller/base\n"
            "SLOW_LIB_FILES: /pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib   \n")
    assert flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/w/results/sky130hd/controller/base",
        "SLOW_LIB_FILES": "/pdk/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"}


@pytest.mark.parametrize("text", ["", "RESULTS_DIR:\n", "make: *** No rule to make target\n"])
def test_empty_flow_variable_fails(text):
    with pytest.raises(ValueError):
        flow.make_variables(text, ["RESULTS_DIR"])


# ROUTE VIOLATIONS

def test_route_metrics_give_the_last_count():
    metrics = {"detailedroute__route__drc_errors__iter:0": 51, "detailedroute__route__drc_errors__iter:3": 0,
               "detailedroute__route__drc_errors": 7}
    assert flow.route_violations(json.dumps(metrics)) == 7


def test_clean_route_reads_zero():
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", ["", "{", "[]", "{}", '{"detailedroute__route__drc_errors__iter:0": 0}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": null}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(ValueError):
        flow.route_violations(text)


# WORST SLACK

@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_the_least_in_either_order(order):
    slacks = list({"setup_slack_slow_ns": 8.04, "hold_slack_slow_ns": 0.98,
                   "setup_slack_fast_ns": 9.37, "hold_slack_fast_ns": -0.29}.items())[::order]
    assert flow.worst_slack_ns(dict(slacks)) == -0.29


@pytest.mark.parametrize("slacks", [{}, {"setup_slack_slow_ns": 1e30, "hold_slack_slow_ns": 0.9},
                                    {"setup_slack_slow_ns": float("nan"), "hold_slack_slow_ns": 0.9}])
def test_untimed_slack_fails(slacks):
    with pytest.raises(ValueError):
        flow.worst_slack_ns(slacks)

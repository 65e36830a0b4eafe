import importlib.util
import json
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLACK_REPORT = """\
Startpoint: reset_pipe[1]$_DFF_PP1_
Endpoint: total[1]$_DFFE_PP0P_ (removal check against rising-edge clock CLK)
            0.4510   slack (MET)

worst slack max 13.2176
worst slack min 0.2420
"""


# FLOW VARIABLES

def test_variables_are_read():
    text = "RESULTS_DIR: /build/results\nLOG_DIR: /build/logs\n"
    assert flow.make_variables(text, ("RESULTS_DIR", "LOG_DIR")) == {
        "RESULTS_DIR": "/build/results", "LOG_DIR": "/build/logs"}


def test_library_list_is_kept_whole():
    text = "SLOW_LIB_FILES: /lib/a.lib /lib/b.lib\n"
    assert flow.make_variables(text, ("SLOW_LIB_FILES",))["SLOW_LIB_FILES"] == "/lib/a.lib /lib/b.lib"


@pytest.mark.parametrize("text", [
    "RESULTS_DIR: /build/results\n",
    "RESULTS_DIR: /build/results\nLOG_DIR:\n",
    "RESULTS_DIR: /a\nRESULTS_DIR: /b\nLOG_DIR: /c\n",
    "",
])
def test_missing_or_repeated_variable_fails(text):
    with pytest.raises(flow.FlowError):
        flow.make_variables(text, ("RESULTS_DIR", "LOG_DIR"))


# ROUTE VIOLATIONS

def test_final_count_is_read_not_an_iteration():
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 20,
        "detailedroute__route__drc_errors__iter:3": 0,
        "detailedroute__route__drc_errors": 3,
    }
    assert flow.route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": False}),
    json.dumps([0]),
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# SLACK

def test_slacks_are_read():
    assert flow.worst_slacks(SLACK_REPORT) == (pytest.approx(13.2176), pytest.approx(0.242))


def test_negative_slack_is_kept():
    text = "worst slack max -0.0125\nworst slack min -1.5\n"
    assert flow.worst_slacks(text) == (pytest.approx(-0.0125), pytest.approx(-1.5))


def test_line_order_does_not_matter():
    text = "worst slack min 0.5\nworst slack max 2.0\n"
    assert flow.worst_slacks(text) == (pytest.approx(2.0), pytest.approx(0.5))


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 13.2176\n",
    "worst slack min 0.2420\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 13.2176\nworst slack min nan\n",
    "worst slack max 13.2O76\nworst slack min 0.2420\n",
    "worst slack max 13.2\nworst slack max 12.9\nworst slack min 0.2\n",
])
def test_missing_unconstrained_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)

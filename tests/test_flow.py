# ============================================================================
# test_flow.py  Tests of the flow bench's readers
# ============================================================================

import json
import os

import pytest

from measure import flow
from measure.waveform import WaveformError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def slack_of(name):
    path = case(name)
    return flow.slack(flow.read_text(path), path)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_of_known_report():
    assert slack_of("flow_slack_slow.log") == pytest.approx((9.0081, 0.3962))


# The last name is of no file
@pytest.mark.parametrize("name", ["flow_slack_garbled.log", "flow_slack_truncated.log",
                                  "flow_slack_absent.log"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(WaveformError):
        slack_of(name)


# OpenSTA prints 1e30 when no path reaches a check
@pytest.mark.parametrize("text", [
    "setup_slack_ns = 1e+30\nhold_slack_ns = 0.1\n",
    "setup_slack_ns = 2.0\nhold_slack_ns = nan\n",
    "setup_slack_ns = 2.0\nsetup_slack_ns = 3.0\nhold_slack_ns = 0.1\n",
    "setup_slack_ns=2.0\nhold_slack_ns = 0.1\n",
    "",
])
def test_slack_without_one_timed_figure_fails(text):
    with pytest.raises(WaveformError):
        flow.slack(text, "inline")


def test_negative_slack_is_read_as_it_is():
    assert flow.slack("setup_slack_ns = -0.0125\nhold_slack_ns = -1.5\n", "inline") == (-0.0125, -1.5)


# ----------------------------------------------------------------------------
# Worse corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(0.5, 0.2), (0.2, 0.5), (-0.3, 0.1), (0.1, -0.3)])
def test_worst_takes_the_lower_corner_in_either_order(slow, fast):
    assert flow.worst({"slow": slow, "fast": fast}) == min(slow, fast)


def test_worst_fails_without_a_corner():
    with pytest.raises(WaveformError):
        flow.worst({"slow": 1.0})


# ----------------------------------------------------------------------------
# Route and size
# ----------------------------------------------------------------------------

def test_route_violations_are_those_of_the_last_pass():
    assert flow.route_violations(case("flow_route.json")) == 0


def test_route_violations_left_are_counted(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 7}))
    assert flow.route_violations(str(path)) == 7


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
])
def test_bad_route_metrics_fail(text, tmp_path):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(WaveformError):
        flow.route_violations(str(path))


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(WaveformError):
        flow.route_violations(str(tmp_path / "absent.json"))


def test_synthesis_cell_total():
    text = "      179        - wires\n      174  1.8E+03 cells\n        1    8.758   sky130_fd_sc_hd__a2111oi_0\n"
    assert flow.synth_cells(text, "inline") == 174


def test_synthesis_without_a_total_fails():
    with pytest.raises(WaveformError):
        flow.synth_cells("      179        - wires\n", "inline")


# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------

SETTINGS = """CORNERS: slow fast
SLOW_LIB_FILES: /lib/ss.lib
FAST_LIB_FILES: /lib/ff.lib
RESULTS_DIR: /build/results
LOG_DIR: /build/logs
REPORTS_DIR: /build/reports
"""


def test_settings_of_the_flow():
    found = flow.settings(SETTINGS)
    assert found["SLOW_LIB_FILES"] == "/lib/ss.lib"
    assert found["REPORTS_DIR"] == "/build/reports"


@pytest.mark.parametrize("text", [
    SETTINGS.replace("LOG_DIR: /build/logs\n", ""),
    SETTINGS.replace("CORNERS: slow fast", "CORNERS: slow"),
    SETTINGS.replace("/lib/ff.lib", "/lib/ff.lib /lib/other.lib"),
    SETTINGS.replace("FAST_LIB_FILES: /lib/ff.lib", "FAST_LIB_FILES: "),
    SETTINGS + "make: *** [print-X] Error 1\n",
])
def test_bad_settings_fail(text):
    with pytest.raises(WaveformError):
        flow.settings(text)

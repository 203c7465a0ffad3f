# ------------------------------------------------------------------------------
# test_flow.py    report parsing of the controller flow script
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402
from flow import FlowError, drc_markers, route_metric, slacks  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Router markers
# ------------------------------------------------------------------------------

def test_markers_of_a_router_report():
    assert drc_markers(read("flow_drc_four.rpt")) == 4


def test_empty_report_has_no_markers():
    assert drc_markers("") == 0


def test_report_cut_inside_a_marker_fails():
    with pytest.raises(FlowError, match="inside a marker"):
        drc_markers(read("flow_drc_garbled.rpt"))


def test_stray_line_in_report_fails():
    with pytest.raises(FlowError, match="unread line"):
        drc_markers(read("flow_drc_four.rpt").replace("srcs: net:net40", "some other text"))


def test_route_metric():
    assert route_metric(read("flow_route_clean.json")) == 0


def test_route_metric_missing_fails():
    with pytest.raises(FlowError, match="drc_errors"):
        route_metric(read("flow_route_nokey.json"))


def test_route_metric_not_json_fails():
    with pytest.raises(FlowError, match="not JSON"):
        route_metric(read("flow_route_clean.json")[:40])


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_slack_setup_slow_hold_fast():
    worst, each = slacks(read("flow_sta_clean.log"))
    assert worst == {"setup": pytest.approx(0.2613), "hold": pytest.approx(0.1119)}
    assert each["setup", "fast"] == pytest.approx(0.8133)


def test_worst_slack_setup_fast_hold_slow():
    worst, _ = slacks(read("flow_sta_swapped.log"))
    assert worst == {"setup": pytest.approx(-0.15), "hold": pytest.approx(-0.042)}


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="hold at fast"):
        slacks(read("flow_sta_missing.log"))


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="not a number"):
        slacks(read("flow_sta_garbled.log"))


def test_untimed_design_fails():
    text = read("flow_sta_clean.log").replace("slack hold fast 0.1119", "slack hold fast 10000000000.0000")
    with pytest.raises(FlowError, match="no path was timed"):
        slacks(text)


def test_repeated_slack_fails():
    text = read("flow_sta_clean.log") + "slack setup slow 0.5000\n"
    with pytest.raises(FlowError, match="twice"):
        slacks(text)


# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/orfs")
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.main()

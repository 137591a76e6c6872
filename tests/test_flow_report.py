# ============================================================================
#  test_flow_report.py    slack and routing figures of the flow
# ============================================================================
import os
import shutil
import subprocess
import sys

import pytest

import flow_report
from flow_report import ReportError


@pytest.fixture
def flow_work(tmp_path, cases):
    """A flow folder laid out as the stock flow writes it, from named cases."""
    def make(slack_case, route_case, final_case="flow_final.v"):
        reports = tmp_path / "reports" / flow_report.STAGE
        logs = tmp_path / "logs" / flow_report.STAGE
        results = tmp_path / "results" / flow_report.STAGE
        for folder in (reports, logs, results):
            folder.mkdir(parents=True)
        if final_case:
            shutil.copy(cases / final_case, results / "6_final.v")
        if slack_case:
            shutil.copy(cases / slack_case, reports / "6_corner_slack.rpt")
        if route_case:
            shutil.copy(cases / route_case, logs / "5_2_route.json")
        return tmp_path
    return make


@pytest.fixture
def netlist(cases):
    return cases / "flow_netlist.spice"


def run_script(work, netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, "scripts/flow_report.py", str(work)],
                          cwd=flow_report.ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
def test_slow_setup_and_fast_hold_worst(flow_work, netlist):
    values = flow_report.figures(flow_work("flow_slack_slow_setup_fast_hold.rpt",
                                           "flow_route_clean.json"), netlist)
    assert values == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.125, "route_violations": 0}


def test_fast_setup_and_slow_hold_worst(flow_work, netlist):
    values = flow_report.figures(flow_work("flow_slack_fast_setup_slow_hold.rpt",
                                           "flow_route_violations.json"), netlist)
    assert values == {"setup_slack_ns": 1.5, "hold_slack_ns": -0.03, "route_violations": 3}


def test_script_prints_figures(flow_work, netlist, read_figures):
    result = run_script(flow_work("flow_slack_slow_setup_fast_hold.rpt", "flow_route_clean.json"),
                        netlist)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout) == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.125,
                                           "route_violations": 0}


# ----------------------------------------------------------------------------
#  Reports that must fail
# ----------------------------------------------------------------------------
def test_missing_slack_report_fails(flow_work, netlist):
    with pytest.raises(ReportError, match="not found"):
        flow_report.figures(flow_work(None, "flow_route_clean.json"), netlist)


def test_missing_route_metrics_fail(flow_work, netlist):
    with pytest.raises(ReportError, match="not found"):
        flow_report.figures(flow_work("flow_slack_slow_setup_fast_hold.rpt", None), netlist)


def test_garbled_slack_fails(flow_work, netlist):
    with pytest.raises(ReportError, match="unreadable slack"):
        flow_report.figures(flow_work("flow_slack_garbled.rpt", "flow_route_clean.json"), netlist)


def test_missing_corner_fails(flow_work, netlist):
    with pytest.raises(ReportError, match="setup at fast, hold at fast"):
        flow_report.figures(flow_work("flow_slack_missing_corner.rpt", "flow_route_clean.json"),
                            netlist)


def test_garbled_route_metrics_fail(flow_work, netlist):
    with pytest.raises(ReportError, match="not JSON"):
        flow_report.figures(flow_work("flow_slack_slow_setup_fast_hold.rpt",
                                      "flow_route_garbled.json"), netlist)


def test_routed_netlist_without_the_clock_gate_fails(flow_work, cases):
    work = flow_work("flow_slack_slow_setup_fast_hold.rpt", "flow_route_clean.json")
    with pytest.raises(ReportError, match="holds registers"):
        flow_report.figures(work, cases / "flow_netlist_ungated.spice")


def test_missing_routed_netlist_fails(flow_work, netlist):
    work = flow_work("flow_slack_slow_setup_fast_hold.rpt", "flow_route_clean.json", None)
    with pytest.raises(ReportError, match="not found"):
        flow_report.figures(work, netlist)


def test_script_on_missing_report_fails(flow_work, netlist):
    result = run_script(flow_work(None, None), netlist)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""

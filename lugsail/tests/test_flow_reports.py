from pathlib import Path

import pytest

from lugsail import flow_reports
from lugsail.flow_reports import FlowReportError

CASES = Path(__file__).resolve().parents[2] / "tests/cases/sar_flow"


def case(name):
    return flow_reports.read(CASES / name)


# Worst slack from report_worst_slack

def test_worst_slack_known_reports():
    assert flow_reports.worst_slack(case("timing_slow.log"), "max") == 148.7226
    assert flow_reports.worst_slack(case("timing_slow.log"), "min") == 0.3957
    assert flow_reports.worst_slack(case("timing_fast.log"), "min") == 0.1353


def test_negative_slack_stays_negative():
    assert flow_reports.worst_slack(case("timing_negative.log"), "max") == -1.25


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_unconstrained.log", "timing_twice.log"])
def test_worst_slack_rejects_garbled(name):
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(case(name), "max")


def test_worst_slack_missing_line_or_file():
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack(case("timing_no_hold.log"), "min")
    with pytest.raises(FlowReportError):
        flow_reports.worst_slack("", "max")
    with pytest.raises(FlowReportError):
        flow_reports.read(CASES / "timing_none.log")


def test_worst_of_corners_in_both_orders():
    slow = flow_reports.worst_slack(case("timing_slow.log"), "min")
    fast = flow_reports.worst_slack(case("timing_fast.log"), "min")
    assert flow_reports.worst([slow, fast]) == flow_reports.worst([fast, slow]) == 0.1353
    negative = flow_reports.worst_slack(case("timing_negative.log"), "max")
    assert flow_reports.worst([negative, 148.7226]) == flow_reports.worst([148.7226, negative]) == -1.25
    with pytest.raises(FlowReportError):
        flow_reports.worst([])


# Violations from the detailed router's DRC report

def test_route_violations_clean_and_counted():
    assert flow_reports.route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0
    assert flow_reports.route_violations(case("drc_three.rpt"), case("route_three.log")) == 3


@pytest.mark.parametrize("report, log", [
    ("drc_three.rpt", "route_clean.log"),     # report and router disagree
    ("drc_clean.rpt", "route_three.log"),
    ("drc_clean.rpt", "route_no_count.log"),  # no count from the router
    ("drc_cut.rpt", "route_three.log"),       # cut off after a violation's type
    ("drc_cut_box.rpt", "route_three.log"),   # cut off in a box
    ("drc_garbled.rpt", "route_clean.log"),
])
def test_route_violations_rejects(report, log):
    with pytest.raises(FlowReportError):
        flow_reports.route_violations(case(report), case(log))


def test_route_violations_missing_report():
    with pytest.raises(FlowReportError):
        flow_reports.read(CASES / "drc_none.rpt")

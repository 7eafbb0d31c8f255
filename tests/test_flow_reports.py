from pathlib import Path

import pytest

from taivar import flow_reports

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def blocks(report):
    return ["Startpoint:" + block for block in report.split("Startpoint:")[1:]]


def with_slack(block, slack):
    old = flow_reports.SLACK.search(block).group(0)
    state = "VIOLATED" if slack < 0 else "MET"
    return block.replace(old, f"{slack:12.4f}   slack ({state})")


# ROUTE VIOLATIONS

def test_clean_route_reads_its_last_count():
    # The log's first iteration counts 3, its last 0.
    assert flow_reports.route_violations(case("flow_route.log"), "") == 0


def test_stopped_route_reads_three():
    assert flow_reports.route_violations(case("flow_route_stopped.log"), case("flow_route_stopped_drc.rpt")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(case("flow_route.log"), case("flow_route_stopped_drc.rpt"))
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(case("flow_route_stopped.log"), "")


@pytest.mark.parametrize("log, report", [
    (None, ""),
    ("", ""),
    ("[INFO DRT-0199]   Number of violations = three.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "no violation here\n"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", None),
])
def test_missing_or_garbled_route_reports_fail(log, report):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(log, report)


def test_cut_route_log_fails():
    log = case("flow_route.log")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations(log[:log.index("[INFO DRT-0199]")], "")


# SLACK

def test_fast_report_known_answer():
    report = case("flow_timing_fast.rpt")
    paths = flow_reports.path_slacks(report)
    assert [kind for kind, _ in paths] == ["min", "min", "max", "max", "max", "max"]
    assert paths[0] == ("min", pytest.approx(0.2112))
    assert paths[-1] == ("max", pytest.approx(39.4188))
    assert flow_reports.worst_slack_ns(report) == pytest.approx(0.2112)


@pytest.mark.parametrize("setup, hold, worst", [(0.35, 1.5, 0.35), (1.5, 0.35, 0.35), (-0.4, 0.2, -0.4),
                                                (0.2, -0.4, -0.4)])
def test_worst_of_setup_and_hold_in_either_order(setup, hold, worst):
    parts = blocks(case("flow_timing_fast.rpt"))
    hold_block, setup_block = with_slack(parts[0], hold), with_slack(parts[2], setup)
    for report in (hold_block + setup_block, setup_block + hold_block):
        assert flow_reports.worst_slack_ns(report) == pytest.approx(worst)


def test_report_needs_setup_and_hold():
    parts = blocks(case("flow_timing_fast.rpt"))
    with pytest.raises(flow_reports.ReportError, match="setup"):
        flow_reports.worst_slack_ns("".join(parts[:2]))
    with pytest.raises(flow_reports.ReportError, match="hold"):
        flow_reports.worst_slack_ns("".join(parts[2:]))


@pytest.mark.parametrize("report", [None, "", "No paths found.\n"])
def test_missing_timing_report_fails(report):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack_ns(report)


def test_garbled_timing_report_fails():
    report = case("flow_timing_fast.rpt")
    for garbled in (report.replace("0.2112   slack", "0.2.12   slack"),
                    report.replace("0.2112   slack (MET)", "-0.2112   slack (MET)"),
                    report.replace("0.2112   slack (MET)", "0.2112"),
                    report.replace("Path Type: min", "Path Type: fastest", 1),
                    report[:report.index("0.2112   slack")]):
        with pytest.raises(flow_reports.ReportError):
            flow_reports.worst_slack_ns(garbled)

"""Sequencer flow report tests"""

import shutil

import pytest

from noa_design import flow_report

CASES = "tests/cases"


# Read 23 violations from a cramped run of the flow, whose command doc/flow.rst gives
def test_route_violations_known_answer():
    print("counting 23 spacing violations and a clean route")
    assert flow_report.route_violations(f"{CASES}/flow_drc_23.txt", f"{CASES}/flow_route_23.json") == 23
    assert flow_report.route_violations(f"{CASES}/flow_drc_clean.txt", f"{CASES}/flow_route_clean.json") == 0


def test_route_report_against_other_count_fails():
    print("refusing a DRC report that the router's count contradicts")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(f"{CASES}/flow_drc_23.txt", f"{CASES}/flow_route_clean.json")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(f"{CASES}/flow_drc_clean.txt", f"{CASES}/flow_route_23.json")


def test_antenna_nets_add_to_violations(tmp_path):
    print("adding two nets that break the antenna rule")
    metrics = tmp_path / "route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 2}')
    assert flow_report.route_violations(f"{CASES}/flow_drc_clean.txt", metrics) == 2


def test_worst_slack_known_answers():
    print("taking hold at both corners of the sequencer's run")
    assert flow_report.corner_slack(f"{CASES}/flow_sta_slow.txt", "slow") == pytest.approx(0.4025, abs=1e-9)
    assert flow_report.corner_slack(f"{CASES}/flow_sta_fast.txt", "fast") == pytest.approx(0.1395, abs=1e-9)


def test_worst_slack_in_both_orders_and_signs():
    print("taking a negative setup listed first and a negative hold listed first")
    assert flow_report.corner_slack(f"{CASES}/flow_sta_setup_negative.txt", "slow") == pytest.approx(-0.1234, abs=1e-9)
    assert flow_report.corner_slack(f"{CASES}/flow_sta_hold_first.txt", "fast") == pytest.approx(-0.05, abs=1e-9)


def test_garbled_missing_and_wrong_corner_reports_fail():
    print("refusing garbled, partial, untimed, missing and swapped corner reports")
    for name, corner in [("flow_sta_garbled.txt", "slow"), ("flow_sta_no_hold.txt", "slow"),
                         ("flow_sta_untimed.txt", "fast"), ("flow_sta_slow.txt", "fast"),
                         ("flow_sta_fast.txt", "slow"), ("no_such_file.txt", "slow")]:
        with pytest.raises(flow_report.FlowReportError):
            flow_report.corner_slack(f"{CASES}/{name}", corner)


def test_garbled_and_missing_drc_reports_fail():
    print("refusing a garbled and a missing DRC report")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(f"{CASES}/flow_drc_garbled.txt", f"{CASES}/flow_route_23.json")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(f"{CASES}/no_such_file.txt", f"{CASES}/flow_route_clean.json")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(f"{CASES}/flow_drc_clean.txt", f"{CASES}/flow_drc_clean.txt")


def make_work(tmp_path, corners=("slow", "fast")):
    """Lay out a flow work folder from the cases."""
    reports, logs = flow_report.folders(tmp_path)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(f"{CASES}/flow_finish.json", logs / "6_report.json")
    shutil.copy(f"{CASES}/flow_route_clean.json", logs / "5_2_route.json")
    shutil.copy(f"{CASES}/flow_drc_clean.txt", reports / "5_route_drc.rpt")
    for corner in corners:
        shutil.copy(f"{CASES}/flow_sta_{corner}.txt", reports / f"6_sta_{corner}.rpt")
    return tmp_path


def test_main_prints_three_figures(tmp_path, capsys):
    print("printing the figures of a whole work folder")
    assert flow_report.main(["flow_report", str(make_work(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["route_violations = 0", "slack_slow_ns = 0.4025", "slack_fast_ns = 0.1395"]


def test_main_fails_on_a_missing_corner_or_flow(tmp_path, capsys):
    print("failing without the fast corner and without any flow")
    assert flow_report.main(["flow_report", str(make_work(tmp_path / "one", corners=("slow",)))]) == 1
    assert flow_report.main(["flow_report", str(tmp_path / "none")]) == 1
    assert " = " not in capsys.readouterr().out

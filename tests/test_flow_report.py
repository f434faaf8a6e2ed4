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
    assert flow_report.corner_slack(f"{CASES}/flow_sta_slow.txt", "slow") == pytest.approx(0.4123, abs=1e-9)
    assert flow_report.corner_slack(f"{CASES}/flow_sta_fast.txt", "fast") == pytest.approx(0.1424, abs=1e-9)


def test_worst_slack_in_both_orders_and_signs():
    print("taking a negative setup listed first and a negative hold listed first")
    assert flow_report.corner_slack(f"{CASES}/flow_sta_setup_negative.txt", "slow") == pytest.approx(-0.1234, abs=1e-9)
    assert flow_report.corner_slack(f"{CASES}/flow_sta_hold_first.txt", "fast") == pytest.approx(-0.05, abs=1e-9)
    assert flow_report.corner_slack(f"{CASES}/flow_sta_counts_first.txt", "slow") == pytest.approx(0.4123, abs=1e-9)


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


# Read 69 slew, 28 capacitance and 10 fanout violations from a run with tightened limits, whose command doc/flow.rst gives
def test_electrical_violations_known_answer():
    print("counting the violations of the tightened run and of both clean corners")
    assert flow_report.corner_violations(f"{CASES}/flow_sta_tight.txt", f"{CASES}/flow_sta_tight_paths.txt",
                                         "slow") == {"slew_violations": 69, "capacitance_violations": 28,
                                                     "fanout_violations": 10}
    for corner in ("slow", "fast"):
        assert flow_report.corner_violations(f"{CASES}/flow_sta_{corner}.txt", f"{CASES}/flow_sta_{corner}_paths.txt",
                                             corner) == dict.fromkeys(flow_report.CHECKS, 0)


def test_violation_counts_in_either_order():
    print("reading the counts listed before the slacks and in reverse order")
    assert flow_report.corner_violations(f"{CASES}/flow_sta_counts_first.txt", f"{CASES}/flow_sta_tight_paths.txt",
                                         "slow") == {"slew_violations": 69, "capacitance_violations": 28,
                                                     "fanout_violations": 10}


def test_listed_violators_known_answer():
    print("counting the violators under each heading")
    assert flow_report.listed_violators(f"{CASES}/flow_sta_tight_paths.txt") == {
        "slew_violations": 69, "capacitance_violations": 28, "fanout_violations": 10}
    assert flow_report.listed_violators(f"{CASES}/flow_sta_fast_paths.txt") == dict.fromkeys(flow_report.CHECKS, 0)


def test_counts_against_other_listing_fail():
    print("refusing counts that the listed violators contradict")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_violations(f"{CASES}/flow_sta_tight.txt", f"{CASES}/flow_sta_slow_paths.txt", "slow")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.corner_violations(f"{CASES}/flow_sta_slow.txt", f"{CASES}/flow_sta_tight_paths.txt", "slow")


def test_garbled_and_missing_violation_reports_fail():
    print("refusing garbled, negative and missing counts, a garbled listing and missing or wrong paths reports")
    for name, paths in [("flow_sta_count_garbled.txt", "flow_sta_tight_paths.txt"),
                        ("flow_sta_count_negative.txt", "flow_sta_tight_paths.txt"),
                        ("flow_sta_no_fanout.txt", "flow_sta_tight_paths.txt"),
                        ("flow_sta_tight.txt", "flow_sta_paths_garbled.txt"),
                        ("flow_sta_slow.txt", "no_such_file.txt"),
                        ("flow_sta_slow.txt", "flow_drc_clean.txt"),
                        ("no_such_file.txt", "flow_sta_slow_paths.txt")]:
        with pytest.raises(flow_report.FlowReportError):
            flow_report.corner_violations(f"{CASES}/{name}", f"{CASES}/{paths}", "slow")


def test_final_cells_known_answer():
    print("counting four cells with a function and five fill cells")
    netlist, physical = flow_report.final_cells(f"{CASES}/flow_final_small.def", f"{CASES}/flow_final_small.v")
    assert netlist == {"sg13g2_dfrbpq_1": 2, "sg13g2_inv_1": 1, "sg13g2_buf_4": 1}
    assert physical == {"sg13g2_fill_1": 3, "sg13g2_fill_2": 2}


def test_final_cells_that_disagree_fail():
    print("refusing a fill cell in the netlist, a cell missing from it, a miscounted DEF and missing files")
    for placed, netlist in [("flow_final_small.def", "flow_final_fill.v"),
                            ("flow_final_small.def", "flow_final_missing.v"),
                            ("flow_final_miscount.def", "flow_final_small.v"),
                            ("no_such_file.def", "flow_final_small.v"),
                            ("flow_final_small.def", "no_such_file.v")]:
        with pytest.raises(flow_report.FlowReportError):
            flow_report.final_cells(f"{CASES}/{placed}", f"{CASES}/{netlist}")


def make_work(tmp_path, corners=("slow", "fast")):
    """Lay out a flow work folder from the cases."""
    reports, logs = flow_report.folders(tmp_path)
    results = flow_report.results_folder(tmp_path)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(f"{CASES}/flow_finish.json", logs / "6_report.json")
    shutil.copy(f"{CASES}/flow_route_clean.json", logs / "5_2_route.json")
    shutil.copy(f"{CASES}/flow_drc_clean.txt", reports / "5_route_drc.rpt")
    shutil.copy(f"{CASES}/flow_final_small.def", results / "6_final.def")
    shutil.copy(f"{CASES}/flow_final_small.v", results / "6_final.v")
    for corner in corners:
        shutil.copy(f"{CASES}/flow_sta_{corner}.txt", reports / f"6_sta_{corner}.rpt")
        shutil.copy(f"{CASES}/flow_sta_{corner}_paths.txt", reports / f"6_sta_{corner}_paths.rpt")
    return tmp_path


def test_main_prints_every_figure(tmp_path, capsys):
    print("printing the figures of a whole work folder")
    assert flow_report.main(["flow_report", str(make_work(tmp_path))]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["route_violations = 0", "slack_slow_ns = 0.4123", "slack_fast_ns = 0.1424",
                     "slew_violations_slow = 0", "capacitance_violations_slow = 0", "fanout_violations_slow = 0",
                     "slew_violations_fast = 0", "capacitance_violations_fast = 0", "fanout_violations_fast = 0"]


def test_main_fails_on_a_missing_paths_report_or_netlist(tmp_path, capsys):
    print("failing without the fast paths report and without the final netlist")
    work = make_work(tmp_path / "paths")
    (flow_report.folders(work)[0] / "6_sta_fast_paths.rpt").unlink()
    assert flow_report.main(["flow_report", str(work)]) == 1
    work = make_work(tmp_path / "netlist")
    (flow_report.results_folder(work) / "6_final.v").unlink()
    assert flow_report.main(["flow_report", str(work)]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_on_a_missing_corner_or_flow(tmp_path, capsys):
    print("failing without the fast corner and without any flow")
    assert flow_report.main(["flow_report", str(make_work(tmp_path / "one", corners=("slow",)))]) == 1
    assert flow_report.main(["flow_report", str(tmp_path / "none")]) == 1
    assert " = " not in capsys.readouterr().out

import importlib.util
import re

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("orfs_flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    paths = re.split(r"^(?=Startpoint: )", report, flags=re.M)
    return "".join(reversed([path for path in paths if path]))


# Slack

def test_setup_known_answer():
    # the output path's 2998.996 ns, not the recovery check's 3998.960
    assert flow.worst_slack(case("flow_setup.rpt"), "max") == pytest.approx(2998.996, abs=1e-6)


def test_hold_known_answer():
    # the done register's 0.097 ns, not the removal check's 0.908
    assert flow.worst_slack(case("flow_hold.rpt"), "min") == pytest.approx(0.097, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    assert flow.worst_slack(case("flow_hold_violated.rpt"), "min") == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("name, path_type, worst", [
    ("flow_setup.rpt", "max", 2998.996),
    ("flow_hold.rpt", "min", 0.097),
])
def test_worst_in_both_orders(name, path_type, worst):
    report = case(name)
    swapped = reversed_paths(report)
    assert swapped != report
    assert flow.worst_slack(report, path_type) == pytest.approx(worst, abs=1e-6)
    assert flow.worst_slack(swapped, path_type) == pytest.approx(worst, abs=1e-6)


def test_worst_across_reports_of_both_signs():
    mixed = case("flow_hold.rpt") + case("flow_hold_violated.rpt")
    assert flow.worst_slack(mixed, "min") == pytest.approx(-0.042, abs=1e-6)
    assert flow.worst_slack(reversed_paths(mixed), "min") == pytest.approx(-0.042, abs=1e-6)


def test_setup_report_read_as_hold_fails():
    with pytest.raises(flow.FlowError, match="type min"):
        flow.worst_slack(case("flow_setup.rpt"), "min")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="type max"):
        flow.worst_slack(case("flow_hold.rpt"), "max")


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("", "max")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack("No paths found.\n", "max")


def test_truncated_timing_report_fails():
    report = case("flow_hold.rpt")
    cut = report[:report.rindex("0.097   slack")]
    with pytest.raises(flow.FlowError, match="slack line"):
        flow.worst_slack(cut, "min")


def test_garbled_slack_fails():
    report = case("flow_hold.rpt").replace("0.097   slack (MET)", "0.0g7   slack (MET)")
    with pytest.raises(flow.FlowError, match="slack line"):
        flow.worst_slack(report, "min")


def test_slack_against_its_verdict_fails():
    report = case("flow_hold_violated.rpt").replace("(VIOLATED)", "(MET)")
    with pytest.raises(flow.FlowError, match="disagree"):
        flow.worst_slack(report, "min")


# Routing violations

def test_clean_route_known_answer():
    # the last count, after 26 and 3 in earlier iterations
    assert flow.route_violations(case("flow_route.log"), "") == 0


def test_route_with_violations_known_answer():
    assert flow.route_violations(case("flow_route_three.log"), case("flow_route_three.rpt")) == 3


def test_route_log_against_report_fails():
    with pytest.raises(flow.FlowError, match="report holds 3"):
        flow.route_violations(case("flow_route.log"), case("flow_route_three.rpt"))
    with pytest.raises(flow.FlowError, match="report holds 0"):
        flow.route_violations(case("flow_route_three.log"), "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, "")


def test_unfinished_route_fails():
    log = case("flow_route.log")
    cut = log[:log.index("[INFO DRT-0198]")]
    with pytest.raises(flow.FlowError, match="does not end"):
        flow.route_violations(cut, "")


def test_garbled_count_fails():
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    # the garbled last count must not fall back to the earlier 3
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(log, "")


# Inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_missing_flow_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.main()

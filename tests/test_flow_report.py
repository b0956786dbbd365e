"""Tests of the sequencer flow figures on logs and reports with known answers."""

from pathlib import Path

import pytest

from flow import report
from flow.report import ReportError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def as_fast(text):
    return text.replace("Corner: slow", "Corner: fast")


def write_reports(folder, slow_max, slow_min):
    folder.mkdir(exist_ok=True)
    (folder / "slow_max.rpt").write_text(slow_max)
    (folder / "slow_min.rpt").write_text(slow_min)
    (folder / "fast_max.rpt").write_text(as_fast(slow_max))
    (folder / "fast_min.rpt").write_text(as_fast(slow_min))
    return folder


# Route violations

def test_violations_are_the_last_iterations_count():
    assert report.route_violations(case("flow_route.log")) == 2


def test_route_log_cut_before_completion_fails():
    text = case("flow_route.log")
    cut = text[: text.index("[INFO DRT-0198]")]
    with pytest.raises(ReportError, match="DRT-0198"):
        report.route_violations(cut)


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="DRT-0199"):
        report.route_violations(text)


def test_garbled_last_count_fails():
    text = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(ReportError, match="unreadable"):
        report.route_violations(text)


# Slack of each path

def test_every_path_slack_is_read():
    assert report.path_slacks(case("flow_slow_max.rpt"), "slow", "max") == [399.269, 399.196]
    assert report.path_slacks(case("flow_slow_min.rpt"), "slow", "min") == [100.051, 0.268]
    assert report.path_slacks(case("flow_slow_max_violated.rpt"), "slow", "max") == [399.269, -0.804]


def test_worst_is_hold_when_hold_is_lower():
    assert report.worst_slack(case("flow_slow_max.rpt"), case("flow_slow_min.rpt"), "slow") == 0.268


def test_worst_is_setup_when_setup_is_lower():
    worst = report.worst_slack(case("flow_slow_max_violated.rpt"), case("flow_slow_min.rpt"), "slow")
    assert worst == -0.804


def test_swapped_setup_and_hold_reports_fail():
    with pytest.raises(ReportError, match="path type"):
        report.worst_slack(case("flow_slow_min.rpt"), case("flow_slow_max.rpt"), "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="corner slow, expected fast"):
        report.path_slacks(case("flow_slow_max.rpt"), "fast", "max")


def test_report_without_paths_fails():
    with pytest.raises(ReportError, match="no paths"):
        report.path_slacks("No paths found.\n", "slow", "max")
    with pytest.raises(ReportError, match="no path"):
        report.path_slacks("", "slow", "max")


def test_garbled_slack_fails():
    text = case("flow_slow_min.rpt").replace("0.268   slack", "0.2x8   slack")
    with pytest.raises(ReportError, match="unreadable"):
        report.path_slacks(text, "slow", "min")


def test_missing_slack_line_fails():
    text = case("flow_slow_min.rpt").replace("0.268   slack (MET)", "")
    with pytest.raises(ReportError, match="0 slack lines"):
        report.path_slacks(text, "slow", "min")


def test_slack_against_its_verdict_fails():
    text = case("flow_slow_min.rpt").replace("0.268   slack (MET)", "-0.268   slack (MET)")
    with pytest.raises(ReportError, match="marked MET"):
        report.path_slacks(text, "slow", "min")


# Printed figures

def test_figures_are_printed(tmp_path, capsys):
    route_log = tmp_path / "5_2_route.log"
    route_log.write_text(case("flow_route.log"))
    folder = write_reports(tmp_path / "slack", case("flow_slow_max_violated.rpt"), case("flow_slow_min.rpt"))
    assert report.main([str(route_log), str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "slack_slow_ns = -0.804",
        "slack_fast_ns = -0.804",
    ]


def test_missing_report_prints_no_figure(tmp_path, capsys):
    route_log = tmp_path / "5_2_route.log"
    route_log.write_text(case("flow_route.log"))
    folder = write_reports(tmp_path / "slack", case("flow_slow_max.rpt"), case("flow_slow_min.rpt"))
    (folder / "fast_min.rpt").unlink()
    assert report.main([str(route_log), str(folder)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "fast_min.rpt: no such file" in output.err


def test_missing_route_log_fails(tmp_path, capsys):
    folder = write_reports(tmp_path / "slack", case("flow_slow_max.rpt"), case("flow_slow_min.rpt"))
    assert report.main([str(tmp_path / "5_2_route.log"), str(folder)]) == 1
    assert capsys.readouterr().out == ""

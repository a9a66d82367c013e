import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def flow_folders(tmp_path, report=None, log=None):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report:
        shutil.copy(os.path.join(CASES, report), reports / "6_corner_slack.rpt")
    if log:
        shutil.copy(os.path.join(CASES, log), logs / "5_2_route.log")
    return str(reports), str(logs)


def test_negative_slack_keeps_sign_and_unit():
    slacks = flow_figures.corner_slacks(case("flow_slack_negative.rpt"))
    assert slacks["slow", "setup"] == pytest.approx(-0.123)
    assert slacks["fast", "hold"] == pytest.approx(0.1253)


@pytest.mark.parametrize("report", ["flow_slack_slow_worse.rpt", "flow_slack_fast_worse.rpt"])
def test_worst_corner(tmp_path, report):
    values = flow_figures.figures(*flow_folders(tmp_path, report, "flow_route_clean.txt"))
    assert values["setup_slack_ns"] == pytest.approx(1.512)
    assert values["hold_slack_ns"] == pytest.approx(0.041)


def test_violations_add_routing_and_antenna():
    assert flow_figures.route_violations(case("flow_route_clean.txt")) == (0, 0)
    assert flow_figures.route_violations(case("flow_route_violations.txt")) == (3, 2)


def test_printed_figures(tmp_path, capsys):
    folders = flow_folders(tmp_path, "flow_slack_negative.rpt", "flow_route_violations.txt")
    assert flow_figures.main(list(folders)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 5",
        "setup_slack_ns = -0.123",
        "hold_slack_ns = 0.1253",
    ]


@pytest.mark.parametrize("report, log", [
    (None, "flow_route_clean.txt"),
    ("flow_slack_negative.rpt", None),
    ("flow_slack_garbled.rpt", "flow_route_clean.txt"),
    ("flow_slack_no_paths.rpt", "flow_route_clean.txt"),
    ("flow_slack_negative.rpt", "flow_route_garbled.txt"),
    ("flow_slack_negative.rpt", "flow_route_no_antenna.txt"),
])
def test_missing_or_garbled_fails(tmp_path, capsys, report, log):
    assert flow_figures.main(list(flow_folders(tmp_path, report, log))) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("flow_figures: ")


def test_missing_corner_fails():
    text = case("flow_slack_slow_worse.rpt").split("corner fast setup")[0]
    with pytest.raises(flow_figures.FlowError, match="fast"):
        flow_figures.corner_slacks(text)

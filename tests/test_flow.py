import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import ReportError  # noqa: E402

GROUPS = ["asynchronous", "ph0", "ring_clk", "tclk"]


def table(name):
    path = CASES / name
    return str(path), figures.read_slack_table(path.read_text(), str(path))


def route(log, report):
    log_path, report_path = CASES / log, CASES / report
    return figures.route_violations(log_path.read_text(), report_path.read_text(), str(log_path), str(report_path))


# SLACK

def test_slack_table_known_answer():
    _, slacks = table("flow_setup_slow.rpt")
    assert slacks == {
        "asynchronous": 39.9714,
        "path delay": 2.6415,
        "ph0": 0.2974,
        "ring_clk": 2.0712,
        "tclk": 39.2236,
    }


@pytest.mark.parametrize("names, worst", [
    (["flow_setup_slow.rpt", "flow_setup_fast.rpt"], 0.2974),
    (["flow_setup_fast.rpt", "flow_setup_slow.rpt"], 0.2974),
    (["flow_hold_slow.rpt", "flow_hold_fast.rpt"], 0.1239),
    (["flow_hold_fast.rpt", "flow_hold_slow.rpt"], 0.1239),
])
def test_worst_of_two_corners_in_either_order(names, worst):
    assert figures.worst_slack([table(name) for name in names], GROUPS) == pytest.approx(worst, abs=1e-9)


def test_negative_slack_stays_negative():
    tables = [table("flow_hold_slow.rpt"), table("flow_hold_negative.rpt")]
    assert figures.worst_slack(tables, GROUPS) == pytest.approx(-0.0412, abs=1e-9)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unparsed line"):
        table("flow_setup_garbled.rpt")


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Group Slack\n-----\n", "ph0 0.2974\n"])
def test_slack_table_without_content_fails(text):
    with pytest.raises(ReportError):
        figures.read_slack_table(text, "case")


def test_missing_recovery_group_fails():
    tables = [table("flow_setup_fast.rpt"), table("flow_setup_no_async.rpt")]
    with pytest.raises(ReportError, match="asynchronous"):
        figures.worst_slack(tables, GROUPS)


# ROUTER

def test_route_count_is_the_last_iteration():
    assert route("flow_route_clean.log", "flow_route_clean.rpt") == 0


def test_route_violations_left():
    assert route("flow_route_open.log", "flow_route_open.rpt") == 3


def test_route_log_and_report_disagree():
    with pytest.raises(ReportError, match="lists 3 violations"):
        route("flow_route_clean.log", "flow_route_open.rpt")


def test_unfinished_route_fails():
    with pytest.raises(ReportError, match="did not complete"):
        route("flow_route_unfinished.log", "flow_route_clean.rpt")


# COMMAND

def arguments(setup="flow_setup_slow.rpt", log="flow_route_open.log"):
    return ["--setup", str(CASES / setup), str(CASES / "flow_setup_fast.rpt"),
            "--hold", str(CASES / "flow_hold_slow.rpt"), str(CASES / "flow_hold_fast.rpt"),
            "--groups", *GROUPS,
            "--route-log", str(CASES / log), "--route-report", str(CASES / "flow_route_open.rpt")]


def test_command_prints_the_figures(capsys):
    assert figures.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.2974",
        "hold_slack_ns = 0.1239",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("setup", ["flow_setup_missing.rpt", "flow_setup_garbled.rpt"])
def test_command_fails_without_figures(setup, capsys):
    assert figures.main(arguments(setup=setup)) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert setup in printed.err

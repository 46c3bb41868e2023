# ==============================================================================
# test_seq_flow.py  slack and route figures of the sequencer flow
# ==============================================================================

from pathlib import Path

import pytest

from mahix.seq_flow import FlowReportError, corner_slack, main, route_violations

CASES = Path(__file__).parent / "cases"


def test_corner_slack_keeps_setup_and_hold_apart():
    assert corner_slack(CASES / "seq_timing_slow.txt") == (27.9684, 0.5882)


@pytest.mark.parametrize("order", [("seq_timing_slow.txt", "seq_timing_fast.txt"),
                                   ("seq_timing_fast.txt", "seq_timing_slow.txt")])
def test_worst_corner_in_either_order(order, capsys):
    timing = [str(CASES / name) for name in order]
    assert main(["--timing", *timing, "--route-log", str(CASES / "seq_route.txt"),
                 "--route-report", str(CASES / "seq_route_clean.rpt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 27.9684" in lines
    assert "hold_slack_ns = -0.0215" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize("name", ["seq_timing_no_hold.log", "seq_timing_garbled.txt",
                                  "seq_timing_twice.txt", "absent.log"])
def test_unreadable_timing_fails(name):
    with pytest.raises(FlowReportError):
        corner_slack(CASES / name)


def test_route_count_is_the_last_iteration():
    assert route_violations(CASES / "seq_route.txt", CASES / "seq_route_clean.rpt") == 0
    assert route_violations(CASES / "seq_route_left.txt", CASES / "seq_route_clean.rpt") == 3


def test_route_report_entries_count():
    assert route_violations(CASES / "seq_route.txt", CASES / "seq_route_two.rpt") == 2


@pytest.mark.parametrize("log, report", [
    ("seq_route_no_count.txt", "seq_route_clean.rpt"),
    ("seq_route.txt", "seq_route_garbled.rpt"),
    ("seq_route.txt", "absent.rpt"),
    ("absent.log", "seq_route_clean.rpt"),
])
def test_unreadable_route_reports_fail(log, report):
    with pytest.raises(FlowReportError):
        route_violations(CASES / log, CASES / report)


def test_main_fails_without_figures(capsys):
    assert main(["--timing", str(CASES / "seq_timing_no_hold.log"),
                 "--route-log", str(CASES / "seq_route.txt"),
                 "--route-report", str(CASES / "seq_route_clean.rpt")]) == 1
    assert "slack_ns =" not in capsys.readouterr().out

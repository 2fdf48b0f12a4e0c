import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SLOW = os.path.join(CASES, "flow_slow.rpt")
FAST = os.path.join(CASES, "flow_fast.rpt")
CLEAN = (os.path.join(CASES, "flow_drc_clean.rpt"), os.path.join(CASES, "flow_route.log"))
DIRTY = (os.path.join(CASES, "flow_drc_dirty.rpt"), os.path.join(CASES, "flow_route_dirty.log"))


def case(name):
    return os.path.join(CASES, name)


# KNOWN ANSWERS
def test_corner_report_reads_worst_setup_and_hold():
    slow = flow_figures.read_corner(SLOW)
    fast = flow_figures.read_corner(FAST)
    assert slow["setup"] == pytest.approx(5.2807, abs=1e-4)
    assert slow["hold"] == pytest.approx(0.4083, abs=1e-4)
    assert fast["setup"] == pytest.approx(5.5544, abs=1e-4)
    assert fast["hold"] == pytest.approx(0.2274, abs=1e-4)
    assert slow["electrical"] == fast["electrical"] == 0


def test_violated_slack_keeps_its_sign_and_counts_add():
    violated = flow_figures.read_corner(case("flow_violated.rpt"))
    assert violated["setup"] == pytest.approx(3.1250, abs=1e-4)
    assert violated["hold"] == pytest.approx(-0.0412, abs=1e-4)
    assert violated["electrical"] == 3


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_of_two_corners_in_either_order(order):
    values = flow_figures.figures(*CLEAN, list(order))
    assert values["setup_slack_ns"] == pytest.approx(5.2807, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.2274, abs=1e-4)
    assert values["violations"] == 0


def test_routing_and_electrical_violations_add_up():
    values = flow_figures.figures(*DIRTY, [SLOW, case("flow_violated.rpt")])
    assert values["violations"] == 2 + 3
    assert values["hold_slack_ns"] == pytest.approx(-0.0412, abs=1e-4)


def test_printed_figures(capsys):
    assert flow_figures.main(["--drc", CLEAN[0], "--route-log", CLEAN[1], FAST, SLOW]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 5.2807", "hold_slack_ns = 0.2274"]


# BAD INPUTS
@pytest.mark.parametrize("report", ["flow_garbled.rpt", "flow_no_paths.rpt", "flow_missing.rpt"])
def test_bad_corner_report_fails(report, capsys):
    assert flow_figures.main(["--drc", CLEAN[0], "--route-log", CLEAN[1], SLOW, case(report)]) == 1
    assert capsys.readouterr().out == ""


def test_one_corner_is_not_enough():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(*CLEAN, [SLOW])


def test_drc_report_and_route_log_must_agree():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(CLEAN[0], DIRTY[1], [SLOW, FAST])


def test_missing_drc_report_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(case("flow_drc_missing.rpt"), CLEAN[1], [SLOW, FAST])

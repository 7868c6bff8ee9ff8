import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from culflash import flow  # noqa: E402
from culflash.flow import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return str(CASES / name)


def text(name):
    return (CASES / name).read_text()


# KNOWN ANSWERS
def test_worst_slack_known_answer():
    assert flow.worst_slack(text("timing_slow.txt"), "max") == pytest.approx(0.1147)
    assert flow.worst_slack(text("timing_slow.txt"), "min") == pytest.approx(0.2561)
    assert flow.worst_slack(text("timing_negative.txt"), "max") == pytest.approx(-0.042)
    assert flow.worst_slack(text("timing_negative.txt"), "min") == pytest.approx(-0.012)


def test_violations_are_the_last_count():
    assert flow.route_violations(text("route_clean.log")) == 0
    assert flow.route_violations(text("route_dirty.log")) == 3


# WORST OF THE CORNERS
# Setup is worst at the slow corner and hold at the fast one, so each figure comes from a different report.
def test_worst_in_both_orders():
    expected = {"setup_slack_ns": pytest.approx(0.1147), "hold_slack_ns": pytest.approx(0.1033), "violations": 0}
    assert flow.figures(case("route_clean.log"), [case("timing_slow.txt"), case("timing_fast.txt")]) == expected
    assert flow.figures(case("route_clean.log"), [case("timing_fast.txt"), case("timing_slow.txt")]) == expected


def test_negative_slack_wins():
    found = flow.figures(case("route_dirty.log"), [case("timing_slow.txt"), case("timing_negative.txt")])
    assert found == {"setup_slack_ns": pytest.approx(-0.042), "hold_slack_ns": pytest.approx(-0.012), "violations": 3}


def test_printed_figures(capsys):
    assert flow.main(["flow", case("route_clean.log"), case("timing_slow.txt"), case("timing_fast.txt")]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 0.1147", "hold_slack_ns = 0.1033", "violations = 0"]


# BAD REPORTS
@pytest.mark.parametrize("name", ["timing_garbled.txt", "timing_no_hold.txt", "timing_unconstrained.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ReportError):
        flow.figures(case("route_clean.log"), [case("timing_slow.txt"), case(name)])


def test_unfinished_routing_fails():
    with pytest.raises(ReportError):
        flow.figures(case("route_unfinished.log"), [case("timing_slow.txt")])


def test_routing_without_counts_fails():
    with pytest.raises(ReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_missing_report_fails(capsys):
    with pytest.raises(OSError):
        flow.figures(case("route_clean.log"), [case("timing_slow.txt"), case("timing_absent.txt")])
    assert flow.main(["flow", case("route_clean.log"), case("timing_absent.txt")]) == 1
    assert " = " not in capsys.readouterr().out


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow.figures(case("route_clean.log"), [])

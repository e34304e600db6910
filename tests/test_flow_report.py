import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import wctl_flow  # noqa: E402
from wctl_flow import ReportError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_last_route_and_antenna_counts():
    text = case("flow_route.txt")
    assert wctl_flow.route_violations(text) == 3
    assert wctl_flow.antenna_violations(text) == 1


def test_route_log_cut_short_fails():
    text = case("flow_route_cut.txt")
    with pytest.raises(ReportError):
        wctl_flow.route_violations(text)
    with pytest.raises(ReportError):
        wctl_flow.antenna_violations(text)


def test_drc_items_counted_with_multiplicity():
    assert wctl_flow.drc_errors(case("flow_drc.lyrdb")) == 4


def test_clean_drc_database():
    text = case("flow_drc.lyrdb")
    start, end = text.index("<items>"), text.index("</items>")
    assert wctl_flow.drc_errors(text[:start] + "<items>\n " + text[end:]) == 0


@pytest.mark.parametrize("text", [
    case("flow_drc_cut.lyrdb"),
    "",
    "<report-database><categories/></report-database>",
    case("flow_drc.lyrdb").replace("<multiplicity>3", "<multiplicity>three"),
])
def test_broken_drc_database_fails(text):
    with pytest.raises(ReportError):
        wctl_flow.drc_errors(text)


def test_corner_slack_known_answer():
    assert wctl_flow.corner_slack(case("flow_sta_slow.txt")) == {"max": 1.2345, "min": 0.4277}


def test_slow_corner_worse_for_setup():
    worst, slacks = wctl_flow.worst_slack({"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_fast.txt")})
    assert worst == {"max": 1.2345, "min": 0.1798}
    assert slacks["fast"]["max"] == 2.5


def test_fast_corner_worse_for_setup():
    worst, _ = wctl_flow.worst_slack({"slow": case("flow_sta_fast.txt"), "fast": case("flow_sta_slow.txt")})
    assert worst == {"max": 1.2345, "min": 0.1798}


def test_negative_slack_is_the_worst():
    fast = case("flow_sta_fast.txt").replace("worst slack min 0.1798", "worst slack min -0.0500")
    worst, _ = wctl_flow.worst_slack({"slow": case("flow_sta_slow.txt"), "fast": fast})
    assert worst["min"] == -0.05


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.4277\n", ""),
    ("worst slack max 1.2345\n", "worst slack max 1.2345\nworst slack max 0.5\n"),
    ("worst slack max 1.2345", "worst slack max INF"),
    ("worst slack max 1.2345", "worst slack max nan"),
    (" time 1ns", " time 1ps"),
    (" time 1ns\n", ""),
])
def test_garbled_timing_report_fails(old, new):
    text = case("flow_sta_slow.txt")
    assert old in text
    with pytest.raises(ReportError):
        wctl_flow.corner_slack(text.replace(old, new))


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        wctl_flow.worst_slack({"slow": case("flow_sta_slow.txt")})


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        wctl_flow.read(str(tmp_path / "sta_slow.log"))

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from nqc import flow_reports  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def figures(timing, route="flow_route_clean.json", drc="flow_drc_clean.lyrdb"):
    return flow_reports.figures(read(timing), read(route), read(drc))


def test_known_answer():
    found = figures("flow_timing_good.rpt")
    assert found["setup_slack_ns"] == pytest.approx(0.5922)
    assert found["hold_slack_ns"] == pytest.approx(0.0817)
    assert found["release_slack_ns"] == pytest.approx(0.5922)
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["route_violations"] == 0


def test_worst_in_the_other_order():
    # fast setup, slow hold, and fb_rst's hold check at fast are the worst here
    found = figures("flow_timing_other_order.rpt")
    assert found["setup_slack_ns"] == pytest.approx(0.4365)
    assert found["hold_slack_ns"] == pytest.approx(0.0287)
    assert found["release_slack_ns"] == pytest.approx(1.3504)


def test_violated_release_keeps_its_sign():
    found = figures("flow_timing_release_violated.rpt")
    assert found["release_slack_ns"] == pytest.approx(-0.1893)
    assert found["setup_slack_ns"] == pytest.approx(0.5922)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_truncated.rpt", "cut short"),
    ("flow_timing_no_fast_hold.rpt", "no section 'fast hold'"),
    ("flow_timing_garbled.rpt", "unparsed line"),
    ("flow_timing_release_swapped.rpt", "where setup was asked for"),
    ("flow_timing_release_sign.rpt", "disagrees with its delays"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(flow_reports.ReportError, match=message):
        figures(name)


def test_empty_timing_report_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.figures("", read("flow_route_clean.json"), read("flow_drc_clean.lyrdb"))


def test_release_port_missing_fails():
    text = read("flow_timing_good.rpt").replace(
        "fb_rst (output)                         0.1000    4.9504    4.8504 (MET)\n", "")
    with pytest.raises(flow_reports.ReportError, match="no slack for fb_rst"):
        flow_reports.figures(text, read("flow_route_clean.json"), read("flow_drc_clean.lyrdb"))


def test_violations_add_up():
    found = figures("flow_timing_good.rpt", "flow_route_errors.json", "flow_drc_two.lyrdb")
    assert (found["route_drc_errors"], found["antenna_nets"], found["klayout_drc_items"]) == (3, 1, 2)
    assert found["route_violations"] == 6


@pytest.mark.parametrize("route, drc", [
    ("flow_route_no_drc.json", "flow_drc_clean.lyrdb"),
    ("flow_route_truncated.json", "flow_drc_clean.lyrdb"),
    ("flow_route_clean.json", "flow_drc_no_items.lyrdb"),
    ("flow_route_clean.json", "flow_drc_truncated.lyrdb"),
])
def test_bad_violation_report_fails(route, drc):
    with pytest.raises(flow_reports.ReportError):
        figures("flow_timing_good.rpt", route, drc)


@pytest.mark.parametrize("lines, expected", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0300"], 3.0),
    (["set_timing_derate -early -cell_delay 0.9500", "set_timing_derate -early -net_delay 0.9800",
      "set_timing_derate -late 1.0500"], 2.0),
])
def test_derate(lines, expected):
    assert flow_reports.derate_pct("\n".join(lines)) == pytest.approx(expected)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early 0.9500"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -late -data 1.0500"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.05x"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -late -cell_check 1.0500"],
    [],
])
def test_incomplete_derate_fails(lines):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.derate_pct("\n".join(lines))

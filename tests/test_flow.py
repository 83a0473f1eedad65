"""Tests of the flow script's report parsing"""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402
from run import FlowError  # noqa: E402

TIMING = (ROOT / "tests" / "cases" / "flow_timing.txt").read_text()


def timing(tmp_path, text=TIMING, name="slow.txt"):
    path = tmp_path / name
    path.write_text(text)
    return run.read_timing(path, "slow")


def edited(*replacements):
    text = TIMING
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    return text


# timing result of one corner

def test_timing_gives_the_worst_slacks(tmp_path):
    figures = timing(tmp_path)
    assert figures == {"setup_slack_ns": 2.268, "hold_slack_ns": 0.195, "crossing_slack_ns": 4.871}


@pytest.mark.parametrize("gray, gate, expected", [(4.871, 5.904, 4.871), (5.904, 4.871, 4.871),
                                                  (0.512, 6.100, 0.512), (6.100, -0.250, -0.250)])
def test_crossing_slack_is_the_worse_direction(tmp_path, gray, gate, expected):
    text = edited(("clk_div tck 12 4.871", f"clk_div tck 12 {gray}"),
                  ("tck clk_div 1 5.904", f"tck clk_div 1 {gate}"))
    assert timing(tmp_path, text)["crossing_slack_ns"] == expected


@pytest.mark.parametrize("tck, clk_div, expected", [(1.5, 3.0, 1.5), (3.0, 1.4, 1.4)])
def test_setup_slack_is_the_worst_group(tmp_path, tck, clk_div, expected):
    text = edited(("setup tck 12.105", f"setup tck {tck}"),
                  ("setup clk_div 2.268", f"setup clk_div {clk_div}"))
    assert timing(tmp_path, text)["setup_slack_ns"] == expected


@pytest.mark.parametrize("tck, clk_div, expected", [(-0.05, 0.2, -0.05), (0.2, 0.03, 0.03)])
def test_hold_slack_is_the_worst_group(tmp_path, tck, clk_div, expected):
    text = edited(("hold tck 0.312", f"hold tck {tck}"), ("hold clk_div 0.195", f"hold clk_div {clk_div}"))
    assert timing(tmp_path, text)["hold_slack_ns"] == expected


def test_worst_of_the_corners_in_either_order():
    slow = {"setup_slack_ns": 2.3, "hold_slack_ns": 0.4, "crossing_slack_ns": 4.9}
    fast = {"setup_slack_ns": 5.1, "hold_slack_ns": 0.1, "crossing_slack_ns": 5.6}
    expected = {"setup_slack_ns": 2.3, "hold_slack_ns": 0.1, "crossing_slack_ns": 4.9}
    assert run.worst([slow, fast]) == expected
    assert run.worst([fast, slow]) == expected


def test_missing_timing_result_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        run.read_timing(tmp_path / "slow.txt", "slow")


def test_empty_timing_result_fails(tmp_path):
    with pytest.raises(FlowError, match="no setup slack"):
        timing(tmp_path, "")


@pytest.mark.parametrize("line", ["crossing clk_div tck 12 4.871", "crossing tck clk_div 1 5.904"])
def test_missing_crossing_fails(tmp_path, line):
    with pytest.raises(FlowError, match="no crossing"):
        timing(tmp_path, edited((line + "\n", "")))


@pytest.mark.parametrize("line", ["setup clk_div 2.268", "hold tck 0.312", "setup all 2.268"])
def test_missing_group_fails(tmp_path, line):
    with pytest.raises(FlowError, match="no (setup|hold) slack"):
        timing(tmp_path, edited((line + "\n", "")))


def test_crossing_with_a_bit_missing_fails(tmp_path):
    with pytest.raises(FlowError, match="11 endpoints, expected 12"):
        timing(tmp_path, edited(("clk_div tck 12", "clk_div tck 11")))


def test_unknown_crossing_fails(tmp_path):
    with pytest.raises(FlowError, match="unknown crossing"):
        timing(tmp_path, TIMING + "crossing tck tck 3 7.000\n")


def test_repeated_line_fails(tmp_path):
    with pytest.raises(FlowError, match="repeats crossing clk_div tck"):
        timing(tmp_path, TIMING + "crossing clk_div tck 12 0.100\n")


@pytest.mark.parametrize("line", ["setup tck", "setup tck 2.1 ns", "crossing clk_div tck 4.871",
                                  "sta: slow crossing slack 4.871 ns", "hold clk_div -", ""])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(FlowError, match="unparsed line"):
        timing(tmp_path, TIMING + line + "\n")


@pytest.mark.parametrize("value", ["1e30", "-1e+30", "inf", "nan"])
def test_infinite_slack_fails(tmp_path, value):
    with pytest.raises(FlowError):
        timing(tmp_path, edited(("setup tck 12.105", f"setup tck {value}")))


# routing violations

def route(tmp_path, metrics, report):
    metrics_path = tmp_path / "5_2_route.json"
    report_path = tmp_path / "5_route_drc.rpt"
    if metrics is not None:
        metrics_path.write_text(metrics)
    if report is not None:
        report_path.write_text(report)
    return run.route_violations(metrics_path, report_path)


VIOLATION = "violation type: Short\n\tsrcs: net12 net40\n\tbbox = ( 10.1, 4.2 ) - ( 10.3, 4.4 ) on Layer met1\n"


def test_route_violations_count(tmp_path):
    assert route(tmp_path, json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0
    assert route(tmp_path, json.dumps({"detailedroute__route__drc_errors": 2}), VIOLATION * 2) == 2


def test_route_count_against_report_fails(tmp_path):
    with pytest.raises(FlowError, match="counted 1 violations but .* lists 2"):
        route(tmp_path, json.dumps({"detailedroute__route__drc_errors": 1}), VIOLATION * 2)


def test_missing_route_metrics_fails(tmp_path):
    with pytest.raises(FlowError, match="could not be read"):
        route(tmp_path, None, "")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="report 5_route_drc.rpt is missing"):
        route(tmp_path, json.dumps({"detailedroute__route__drc_errors": 0}), None)


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors": ', "[]", "{}",
                                     '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": true}'])
def test_garbled_route_metrics_fail(tmp_path, metrics):
    with pytest.raises(FlowError):
        route(tmp_path, metrics, "")

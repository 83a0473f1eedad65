"""Tests of the crossing runner and its table"""
import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))

import run_crossings  # noqa: E402
import write_table  # noqa: E402
from run_crossings import RunError  # noqa: E402
from write_table import TableError  # noqa: E402

FIGURES = ("osc ss_1v62_hot: amplitude_v=0.58633, amp_error_pct=-2.2774, duty_pct=50.037, "
           "cm_dip_mv=1.3385, f_ghz=1.008\nNot a sign-off. Schematic of pelosc_coil; runs in build\n")
ROWS = {"osc.amp_error_pct": [("amplitude", -10.0, 10.0)],
        "osc.duty_pct": [("duty", 47.0, 53.0)],
        "top.freq_ghz": [("main", 0.9, 1.1)]}


def record(bench="osc", crossing="ss_1v62_hot", status="done", **figures):
    return {"bench": bench, "crossing": crossing, "status": status, "fault": None,
            "corner": {"process": "ss", "vdd": 1.62, "temp": 85, "res": "typical", "cap": "typical"},
            "date": "2026-12-23 15:02 UTC", "commit": "3c0ed5a", "cpu_s": 111.0, "figures": figures}


def read(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


# summary lines of signoff sim

def test_summary_gives_the_figures():
    figures, fault = run_crossings.parse_summary(FIGURES, "osc", "ss_1v62_hot")
    assert fault is None
    assert figures["amp_error_pct"] == pytest.approx(-2.2774)
    assert figures["duty_pct"] == pytest.approx(50.037)
    assert len(figures) == 5


def test_summary_keeps_a_figure_printed_as_none():
    figures, fault = run_crossings.parse_summary("top ff_1v62_hot: freq_ghz=1.02, count=none\n",
                                                 "top", "ff_1v62_hot")
    assert fault is None and figures == {"freq_ghz": 1.02, "count": None}


def test_summary_gives_a_voided_run_as_its_fault():
    text = ("agc ff_rc_high: the post of bench agc printed: not settled, 0.47% apart; "
            "see build/crossings/agc.ff_rc_high/spec\n")
    figures, fault = run_crossings.parse_summary(text, "agc", "ff_rc_high")
    assert figures == {} and fault.startswith("the post of bench agc")


SHORTENED = "startup ss_1v98_cold: tail_ns=9.6316, settle_ns=95.772 and 2 more\n"
POST_LOG = ("tail_ns = 9.63155\nsettle_ns = 95.7721\nstart 1: CLK_OK 51.7 ns after EN\n"
            "runts = 0\nok_delay_ns = 51.7288\n")


def test_shortened_summary_reads_the_post_log(tmp_path):
    (tmp_path / "post.log").write_text(POST_LOG)
    print("reading the figures that a shortened summary line leaves out")
    figures, fault = run_crossings.parse_summary(SHORTENED, "startup", "ss_1v98_cold",
                                                 tmp_path / "post.log")
    assert fault is None
    assert figures == {"tail_ns": 9.63155, "settle_ns": 95.7721, "runts": 0.0,
                       "ok_delay_ns": 51.7288}


def test_shortened_summary_without_its_post_log_fails(tmp_path):
    with pytest.raises(RunError, match="no post log"):
        run_crossings.parse_summary(SHORTENED, "startup", "ss_1v98_cold", tmp_path / "post.log")


@pytest.mark.parametrize("old, new, message", [
    ("runts = 0\n", "", "3 figures, against 2 shown and 2 more"),
    # the log of another run, whose settling is 59.5 ns
    ("95.7721", "59.5", "settle_ns differs"),
    ("51.7288", "fifty", "is not a number"),
])
def test_shortened_summary_with_a_wrong_post_log_fails(tmp_path, old, new, message):
    (tmp_path / "post.log").write_text(POST_LOG.replace(old, new))
    with pytest.raises(RunError, match=message):
        run_crossings.parse_summary(SHORTENED, "startup", "ss_1v98_cold", tmp_path / "post.log")


def test_summary_of_another_corner_is_refused():
    with pytest.raises(RunError, match="0 result lines"):
        run_crossings.parse_summary(FIGURES, "osc", "ss_1v98_cold")


def test_empty_output_is_refused():
    with pytest.raises(RunError):
        run_crossings.parse_summary("", "osc", "ss_1v62_hot")


# misses against the specification's rows

def test_figures_inside_the_rows_meet_them():
    assert write_table.misses(record(amp_error_pct=9.9, duty_pct=47.1), ROWS) == []


@pytest.mark.parametrize("figures, row", [
    ({"amp_error_pct": 10.2, "duty_pct": 50.0}, "amplitude"),
    ({"amp_error_pct": -10.2, "duty_pct": 50.0}, "amplitude"),
    ({"amp_error_pct": 0.0, "duty_pct": 46.8}, "duty"),
    ({"amp_error_pct": 0.0, "duty_pct": 53.2}, "duty"),
    ({"amp_error_pct": None, "duty_pct": 50.0}, "amplitude"),
])
def test_figures_outside_a_row_miss_it(figures, row):
    missed = write_table.misses(record(**figures), ROWS)
    assert len(missed) == 1 and missed[0].startswith(row + " (")


def test_a_figure_is_judged_by_its_own_bench():
    # osc prints no freq_ghz row, top does
    assert write_table.misses(record(freq_ghz=1.5), ROWS) == []
    assert write_table.misses(record(bench="top", freq_ghz=1.5), ROWS) == ["main (freq_ghz 1.5)"]


def test_voided_run_shows_its_fault():
    voided = record(status="voided")
    voided["fault"] = "the measure t found nothing"
    assert write_table.verdict(voided, ROWS) == "voided: the measure t found nothing"


def test_rows_leave_out_typical_and_stretch_rows():
    rows = write_table.load_rows()
    assert ("amplitude", -10.0, 10.0) in rows["osc.amp_error_pct"]
    assert "top.power_mw" not in rows
    assert all(name != "duty_stretch" for name, _, _ in rows["osc.duty_pct"])


def test_rows_include_the_configuration_own_rows():
    rows = write_table.load_rows()
    assert ("tail_release", None, 20.0) in rows["startup.tail_ns"]
    assert ("clock_runts", None, 0) in rows["startup.runts"]
    assert ("startup", None, 500.0) in rows["startup.time_ns"]


def test_startup_table_shows_its_chosen_columns_and_judges_every_figure():
    item = record(bench="startup", time_ns=44.5, tail_ns=7.97, settle_ns=97.0, runts=0,
                  div8_runts=1, first_quiet_mv=0.05)
    rows = {"startup.div8_runts": [("div8_runts", None, 0)]}
    text = write_table.render([item], rows)
    assert "     - tail_ns" in text and "     - 7.97" in text
    assert "first_quiet_mv" not in text
    assert "misses div8_runts (div8_runts 1)" in text


# records and table

def test_table_lists_every_run(tmp_path):
    for item in (record(amp_error_pct=1.0, duty_pct=50.0),
                 record(crossing="ss_1v98_cold", amp_error_pct=12.0, duty_pct=50.0)):
        folder = tmp_path / f"{item['bench']}.{item['crossing']}"
        folder.mkdir()
        (folder / "report.json").write_text(json.dumps(item))
    records = write_table.load_records(tmp_path)
    assert [item["crossing"] for item in records] == ["ss_1v98_cold", "ss_1v62_hot"]
    text = write_table.render(records, ROWS)
    assert text.startswith(".. Generated by")
    assert "misses amplitude (amp_error_pct 12)" in text
    assert "meets every row" in text


def test_no_records_fail(tmp_path):
    with pytest.raises(TableError, match="no report.json"):
        write_table.load_records(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "osc.ss_rc_low").mkdir()
    (tmp_path / "osc.ss_rc_low" / "report.json").write_text('{"bench": "osc"')
    with pytest.raises(TableError, match="not a run record"):
        write_table.load_records(tmp_path)


def test_record_without_figures_fails(tmp_path):
    item = record()
    del item["figures"]
    (tmp_path / "osc.ss_rc_low").mkdir()
    (tmp_path / "osc.ss_rc_low" / "report.json").write_text(json.dumps(item))
    with pytest.raises(TableError, match="not a run record"):
        write_table.load_records(tmp_path)


# configuration

def test_crossings_hold_the_signoff_blocks_and_benches():
    crossings = read(ROOT / "crossings" / "pelosc_crossings.toml")
    signoff = read(ROOT / "signoff" / "pelosc.toml")
    corner_benches = [bench for bench in signoff["bench"] if "no_corners" not in bench]
    assert crossings["cell"] == signoff["cell"]
    assert crossings["bench"] == corner_benches
    assert crossings["spice"] == signoff["spice"]
    assert "include" not in crossings and "spec" not in crossings


def test_crossings_are_the_specified_six():
    corners = run_crossings.corners_of(ROOT / "crossings" / "pelosc_crossings.toml")
    found = {(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in corners.values()}
    assert found == {("ss", 1.98, -40, "typical", "typical"), ("ss", 1.62, 85, "typical", "typical"),
                     ("ff", 1.62, 85, "typical", "typical"), ("ss", 1.62, -40, "low", "low"),
                     ("ff", 1.98, 85, "high", "high"), ("ff", 1.98, -40, "low", "low")}


def test_duty_crossing_configuration_matches_its_crossing():
    kept = read(ROOT / "signoff" / "pelosc_crossing.toml")
    crossings = read(ROOT / "crossings" / "pelosc_crossings.toml")
    signoff = read(ROOT / "signoff" / "pelosc.toml")
    ss_rc_low = next(corner for corner in crossings["corner"] if corner["name"] == "ss_rc_low")
    assert kept["corner"] == [ss_rc_low]
    assert kept["spice"] == signoff["spice"] and kept["vars"] == signoff["vars"]

    # same blocks and osc bench as the signoff configuration
    blocks = ("name", "layout", "schematic", "extracted")
    assert ([{key: cell.get(key) for key in blocks} for cell in kept["cell"]]
            == [{key: cell.get(key) for key in blocks} for cell in signoff["cell"]])
    assert kept["bench"] == [bench for bench in signoff["bench"] if bench["name"] == "osc"]

    # the duty row's limits, nominal and under mismatch
    limits = {row["name"]: row for row in read(ROOT / "signoff" / "pelosc.limits.toml")["spec"]}
    rows = {row["name"]: row for row in kept["spec"]}
    for name, locked in (("duty_crossing", "duty"), ("duty_crossing_mismatch", "duty_mismatch")):
        assert rows[name]["figure"] == limits[locked]["figure"]
        assert (rows[name]["min"], rows[name]["max"]) == (limits[locked]["min"], limits[locked]["max"])
        assert rows[name].get("samples") == limits[locked].get("samples")

"""Tests of the bench lengths and the trim decks"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lengths  # noqa: E402
import make_trim  # noqa: E402
from lengths import LengthError  # noqa: E402


@pytest.mark.parametrize("text, value", [("72n", 72e-9), ("2u", 2e-6), ("200p", 200e-12),
                                         ("1.5meg", 1.5e6), ("3e-9", 3e-9), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert lengths.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["72x", "{osc_stop}", "", "n"])
def test_garbled_number_fails(text):
    with pytest.raises(LengthError):
        lengths.number(text)


def test_lengths_file_holds_every_bench_length():
    print("reading the bench lengths")
    values = lengths.read()
    for name in ("osc_stop", "kick_delay", "restart_kick_delay", "trim_first", "trim_plateau",
                 "trim_carry", "trim_reach", "trim_vctrl", "standby_stop"):
        assert 0 < values[name] < 3e-6, name


def test_missing_length_is_named(tmp_path):
    path = tmp_path / "lengths.spice"
    path.write_text(".param trim_first = 260n\n")
    with pytest.raises(LengthError, match="trim_plateau"):
        make_trim.schedule("high", lengths.read(path))


def test_trim_decks_split_at_code_16():
    values = {"trim_first": 200e-9, "trim_vctrl": 100e-9, "trim_plateau": 70e-9,
              "trim_carry": 90e-9, "trim_reach": 110e-9}
    high, low = make_trim.schedule("high", values), make_trim.schedule("low", values)
    print("checking the codes of both trim decks")

    # codes 15 and 16 in the first deck, 16 in both, and the reach points at the ends
    assert [code for _, code, vctrl in high if vctrl == 0.9] == list(range(17))
    assert [code for _, code, vctrl in low if vctrl == 0.9] == list(range(16, 32))
    assert high[0][1:] == (0, 0.3) and low[-1][1:] == (31, 1.5)
    assert sum(length for length, _, _ in high) == pytest.approx(200e-9 + 100e-9 + 15 * 70e-9 + 90e-9)
    assert sum(length for length, _, _ in low) == pytest.approx(200e-9 + 15 * 70e-9 + 110e-9)


def test_kick_delays_read_both_starts(tmp_path):
    path = tmp_path / "lengths.spice"
    path.write_text(".param kick_delay = 16n\n.param restart_kick_delay = 11n\n")
    assert lengths.kick_delays(lengths.read(path)) == pytest.approx((16e-9, 11e-9))


def test_kick_delays_of_a_missing_start_fail(tmp_path):
    path = tmp_path / "lengths.spice"
    path.write_text(".param kick_delay = 14n\n")
    with pytest.raises(LengthError, match="restart_kick_delay"):
        lengths.kick_delays(lengths.read(path))


def test_check_reads_the_delays_that_the_fixture_gives():
    # The fixture and the startup deck must take the delays from the lengths file alone,
    # as plain values, because the startup check reads them from there.
    print("comparing the imbalance delays of the fixture, the startup deck and the check")
    benches = ROOT / "benches"
    fixture = (benches / "fixture.spice").read_text().lower()
    startup = (benches / "startup.sp").read_text().lower()
    for text in (fixture, startup):
        assert ".param kick_delay" not in text and ".param restart_kick_delay" not in text
    assert "{enable+kick_delay}" in fixture.replace(" ", "")
    assert "{startup_rise+restart_kick_delay}" in startup.replace(" ", "")
    values = lengths.read()
    assert lengths.kick_delays(values) == (values["kick_delay"], values["restart_kick_delay"])

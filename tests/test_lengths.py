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
    for name in ("osc_stop", "kick_delay_tt", "kick_delay_ss", "kick_delay_ff",
                 "restart_kick_delay_tt", "restart_kick_delay_ss", "restart_kick_delay_ff",
                 "trim_first", "trim_plateau",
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


@pytest.mark.parametrize("vdd, corner", [(1.62, "ss"), (1.8, "tt"), (1.98, "ff"),
                                         (1.7996, "tt"), (1.6195, "ss")])
def test_corner_of_the_supply(vdd, corner):
    assert lengths.corner_of(vdd) == corner


def test_kick_delays_take_the_corner_value(tmp_path):
    path = tmp_path / "lengths.spice"
    path.write_text("".join(f".param {kind}_{corner} = {value}n\n"
                            for kind, base in (("kick_delay", 60), ("restart_kick_delay", 40))
                            for corner, value in (("tt", base), ("ss", base + 10),
                                                  ("ff", base - 5))))
    values = lengths.read(path)
    assert lengths.kick_delays(values, 1.62) == pytest.approx((70e-9, 50e-9))
    assert lengths.kick_delays(values, 1.98) == pytest.approx((55e-9, 35e-9))


def test_kick_delays_of_a_missing_corner_fail(tmp_path):
    path = tmp_path / "lengths.spice"
    path.write_text(".param kick_delay_tt = 54n\n.param restart_kick_delay_tt = 44n\n")
    with pytest.raises(LengthError, match="kick_delay_ss"):
        lengths.kick_delays(lengths.read(path), 1.62)


def test_fixture_picks_the_corner_at_the_same_supplies():
    # the fixture's .param expressions and the startup check must split the corners alike
    text = (ROOT / "benches" / "fixture.spice").read_text()
    for name in ("kick_delay", "restart_kick_delay"):
        line = next(l for l in text.splitlines() if l.startswith(f".param {name} ="))
        assert f"vdd < {lengths.SUPPLY_SS:g} ? {name}_ss" in line, line
        assert f"vdd > {lengths.SUPPLY_FF:g} ? {name}_ff" in line, line
        assert line.rstrip().endswith(f": {name}_tt)}}"), line

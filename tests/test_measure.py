"""Tests of the waveform measures"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import measure  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402


def sine(freq=1e9, amplitude=0.3, stop=100e-9, step=10e-12):
    time = records.uneven_time(stop, step)
    return time, amplitude * np.sin(2 * np.pi * freq * time)


# frequency and amplitude

def test_frequency_of_known_sine():
    time, signal = sine(freq=1.037e9)
    assert measure.frequency(time, signal, 10e-9, 90e-9) == pytest.approx(1.037e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, signal = sine(freq=0.5e9)
    with pytest.raises(MeasureError):
        measure.frequency(time, signal, 10e-9, 90e-9)


def test_last_edges_before_stop():
    time, signal = sine(freq=0.9e9)
    edges = measure.last_edges(time, signal, 10e-9, 90e-9)
    assert len(edges) == 51
    assert 50 / (edges[-1] - edges[0]) == pytest.approx(0.9e9, rel=1e-4)
    assert edges[0] == pytest.approx(90e-9 - 50 / 0.9e9, abs=1.2e-9)
    with pytest.raises(MeasureError):
        measure.last_edges(time, signal, 40e-9, 90e-9)


def test_cycle_amplitude_is_the_peak_not_peak_to_peak():
    time, signal = sine(amplitude=0.3)
    _, amplitudes = measure.cycle_amplitudes(time, signal)
    assert np.median(amplitudes) == pytest.approx(0.3, rel=2e-3)


def test_noise_before_start_makes_no_cycles():
    # 50 ns of 20 uV noise, then a 1 GHz sine of 0.3 V
    time = np.arange(0, 100e-9, 10e-12)
    noise = 20e-6 * np.random.default_rng(3).standard_normal(len(time))
    signal = np.where(time < 50e-9, noise, 0.3 * np.sin(2 * np.pi * 1e9 * time))
    centres, amplitudes = measure.cycle_amplitudes(time, signal)
    assert centres.min() > 50e-9
    assert len(amplitudes) == pytest.approx(49, abs=1)
    assert np.median(amplitudes) == pytest.approx(0.3, rel=2e-3)


def test_coarse_cycles_still_fail():
    time = np.arange(0, 20e-9, 0.3e-9)
    with pytest.raises(MeasureError, match="too few samples"):
        measure.cycle_amplitudes(time, 0.3 * np.sin(2 * np.pi * 1e9 * time))


def test_crossings_direction():
    time = np.linspace(0, 1, 1001)
    signal = np.where(time < 0.25, 0.0, np.where(time < 0.75, 1.0, 0.0))
    assert measure.crossings(time, signal, 0.5, rising=True)[0] == pytest.approx(0.2495, abs=1e-3)
    assert measure.crossings(time, signal, 0.5, rising=False)[0] == pytest.approx(0.7495, abs=1e-3)


# duty cycle and common-mode dip

@pytest.mark.parametrize("duty", [0.40, 0.53])
def test_duty_cycle_of_known_clock(duty):
    wave = records.oscillator(duty=duty)
    value = measure.duty_cycle(wave["time"], wave["clk"], 0.9, 200e-9, 300e-9)
    assert value == pytest.approx(100 * duty, abs=0.3)


@pytest.mark.parametrize("dip", [0.004, -0.004])
def test_common_mode_dip_sign_and_size(dip):
    wave = records.oscillator(dip=dip)
    value = measure.common_mode_dip(wave["time"], wave["tankp"], wave["tankn"], 200e-9, 300e-9)
    assert value == pytest.approx(dip, rel=0.05)


# settledness

@pytest.mark.parametrize("first,second", [(1.000, 1.002), (1.002, 1.000)])
def test_settled_within_tolerance(first, second):
    assert measure.settled(first, second) < 0.003


@pytest.mark.parametrize("first,second", [(1.000, 1.005), (1.005, 1.000)])
def test_unsettled_windows_are_refused(first, second):
    with pytest.raises(MeasureError):
        measure.settled(first, second)


def test_settled_mean_refuses_a_growing_record():
    times = np.linspace(0, 300e-9, 301)
    values = 0.6 * (1 - 0.5 * np.exp(-times / 60e-9))
    with pytest.raises(MeasureError):
        measure.settled_mean(times, values, 300e-9, 60e-9)


# step overshoot, both directions

def step_record(direction, damping):
    times = np.linspace(0, 400e-9, 4001)
    before, after = 0.60, 0.60 + direction * 0.03
    tau, ring = 20e-9, 2 * np.pi / 60e-9
    rise = times - 100e-9
    shape = np.where(rise < 0, 0.0, 1 - np.exp(-rise / tau) * (np.cos(ring * rise) if damping else 1))
    return times, before + (after - before) * shape, before, after


@pytest.mark.parametrize("direction", [1, -1])
def test_overdamped_step_has_no_overshoot(direction):
    times, envelope, before, after = step_record(direction, damping=False)
    value = measure.step_overshoot(times, envelope, 100e-9, before, after, after - before)
    assert value == 0.0


@pytest.mark.parametrize("direction", [1, -1])
def test_ringing_step_overshoot(direction):
    times, envelope, before, after = step_record(direction, damping=True)
    rise = times - 100e-9
    shape = 1 - np.exp(-rise / 20e-9) * np.cos(2 * np.pi / 60e-9 * rise)
    expected = 100 * (shape[times > 100e-9].max() - 1)
    value = measure.step_overshoot(times, envelope, 100e-9, before, after, after - before)
    assert value == pytest.approx(expected, rel=1e-3)
    assert value > 20


@pytest.mark.parametrize("scale", [0.5, 2.0, -1.0])
def test_step_of_wrong_size_voids_the_run(scale):
    times, envelope, before, after = step_record(1, damping=False)
    with pytest.raises(MeasureError):
        measure.step_overshoot(times, envelope, 100e-9, before, after, scale * (after - before))


# recovery from a large step

@pytest.mark.parametrize("before, after", [(0.60, 0.48), (0.48, 0.64)])
def test_recovery_time_to_the_loop_band(before, after):
    times = np.linspace(0, 400e-9, 8001)
    rise = times - 100e-9
    envelope = np.where(rise < 0, before, after + (before - after) * np.exp(-rise / 20e-9))
    value = measure.recovery_time(times, envelope, 100e-9, before, after, after - before)
    # |before - after| exp(-x/20) = 0.003 after, a 25% start in both directions
    expected = 20e-9 * np.log(abs(before - after) / (0.003 * after))
    assert value == pytest.approx(expected, abs=0.1e-9)
    assert 85e-9 < value < 90e-9


def test_recovery_time_voids_a_wrong_step():
    times = np.linspace(0, 400e-9, 4001)
    envelope = np.where(times < 100e-9, 0.60, 0.48)
    with pytest.raises(MeasureError):
        measure.recovery_time(times, envelope, 100e-9, 0.60, 0.48, 0.12)


def test_recovery_time_refuses_a_record_still_moving():
    times = np.linspace(0, 400e-9, 4001)
    rise = np.maximum(times - 100e-9, 0)
    envelope = 0.48 + 0.12 * np.exp(-rise / 200e-9)
    with pytest.raises(MeasureError):
        measure.recovery_time(times, envelope, 100e-9, 0.60, 0.48, -0.12)


# start-up time

def test_start_time_is_the_last_exit():
    times = np.linspace(0, 500e-9, 5001)
    envelope = np.where(times < 100e-9, 0.0, 0.6 * (1 + 0.3 * np.exp(-(times - 100e-9) / 50e-9)))
    value = measure.start_time(times, envelope, 0.6, 10e-9)
    # 0.3*exp(-x/50) = 0.1 at x = 50 ln 3
    assert value == pytest.approx(100e-9 + 50e-9 * np.log(3) - 10e-9, abs=0.2e-9)


def test_start_time_counts_a_later_exit():
    times = np.linspace(0, 500e-9, 5001)
    envelope = 0.6 * np.ones_like(times)
    envelope[times < 50e-9] = 0.0
    envelope[(times > 200e-9) & (times < 250e-9)] = 0.5
    value = measure.start_time(times, envelope, 0.6, 0.0)
    assert value == pytest.approx(250e-9, abs=0.2e-9)


def test_start_time_never_in_band():
    times = np.linspace(0, 500e-9, 501)
    with pytest.raises(MeasureError):
        measure.start_time(times, 0.3 * np.ones_like(times), 0.6, 0.0)


# staircases and serial readout

def test_smooth_removes_ripple_and_keeps_steps():
    time = np.linspace(0, 300e-9, 30001)
    level = np.where(time < 150e-9, 0.3, 0.5) + 0.05 * np.sin(2 * np.pi * 2e9 * time)
    smoothed = measure.smooth(time, level, 4e-9)
    assert np.abs(smoothed[(time > 10e-9) & (time < 140e-9)] - 0.3).max() < 0.005
    assert np.abs(smoothed[(time > 160e-9) & (time < 290e-9)] - 0.5).max() < 0.005


def test_plateaus_of_a_staircase():
    time = np.linspace(0, 300e-9, 3001)
    level = np.where(time < 100e-9, 0.3, np.where(time < 200e-9, 0.5, 0.3))
    spans = measure.plateaus(time, level, 0.01, 50e-9)
    assert [round(value, 2) for _, _, value in spans] == [0.3, 0.5, 0.3]


@pytest.mark.parametrize("value", [2872, 41, 0, 4095])
def test_serial_word_msb_first(value):
    time, tck, ready, so = records.serial(value)
    assert measure.serial_word(time, tck, ready, so, records.VDD) == value


def test_serial_word_with_missing_bits():
    time, tck, ready, so = records.serial(41, bits=11)
    with pytest.raises(MeasureError):
        measure.serial_word(time, tck, ready, so, records.VDD)


# record files

def test_load_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.load(tmp_path / "absent.txt", ["time"])
    wave = records.oscillator(stop=5e-9)
    path = tmp_path / "wave.txt"
    records.write(path, wave)
    assert len(measure.load(path, ["time", "tankp"])["time"]) == len(wave["time"])
    with pytest.raises(MeasureError):
        measure.load(path, ["time", "missing"])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.load(path, ["time", "tankp"])
    path.write_text("\n".join(lines[:3]))
    with pytest.raises(MeasureError):
        measure.load(path, ["time", "tankp"])


# clock qualification

def clock(pulses, edge=40e-12, stop=60e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    return time, records.pulse_train(time, pulses, edge)


def test_short_pulses_counts_a_runt_of_either_level():
    # a 300 ps high pulse and, later, a 300 ps low gap between two whole pulses
    pulses = [(k * 1e-9, (k + 0.5) * 1e-9) for k in range(5, 20)]
    pulses += [(20e-9, 20.3e-9)]
    pulses += [(k * 1e-9, (k + 0.5) * 1e-9) for k in range(21, 30)]
    pulses += [(30e-9, 30.7e-9), (31e-9, 31.5e-9)]
    time, signal = clock(pulses)
    assert measure.short_pulses(time, signal, 0.9, 0.4e-9) == 2
    assert measure.short_pulses(time, signal, 0.9, 0.25e-9) == 0


def test_pulses_keep_their_level():
    time, signal = clock([(5e-9, 5.6e-9), (6e-9, 6.5e-9)])
    widths = [(round(width * 1e12), high) for _, width, high in measure.pulses(time, signal, 0.9)]
    assert widths == [(600, True), (400, False), (500, True)]


def test_pulses_within_leave_out_pulses_cut_by_either_end():
    time, signal = clock([(5e-9, 9e-9), (13e-9, 17e-9), (21e-9, 25e-9)])
    found = measure.pulses_within(time, signal, 0.9, 6e-9, 23e-9)
    widths = [(round(first * 1e9), round(width * 1e9), high) for first, width, high in found]
    assert widths == [(9, 4, False), (13, 4, True), (17, 4, False)]


def test_pulses_within_an_empty_span_fail():
    time, signal = clock([(5e-9, 9e-9)])
    with pytest.raises(MeasureError, match="empty span"):
        measure.pulses_within(time, signal, 0.9, 8e-9, 8e-9)


def test_longest_stay_of_a_mid_rail_plateau():
    time = np.arange(0.0, 100e-9, 10e-12)
    signal = np.interp(time, [0, 10e-9, 10.05e-9, 57e-9, 57.05e-9, 100e-9],
                       [0, 0, 0.9, 0.9, 1.8, 1.8])
    stay = measure.longest_stay(time, signal, 0.18, 1.62)
    assert stay == pytest.approx(47.04e-9, abs=20e-12)


def test_longest_stay_of_clean_edges_is_one_edge():
    time, signal = clock([(k * 1e-9, (k + 0.5) * 1e-9) for k in range(5, 50)], edge=40e-12)
    assert measure.longest_stay(time, signal, 0.18, 1.62) == pytest.approx(40e-12, abs=2e-12)


def test_longest_stay_runs_to_the_end_of_the_record():
    time = np.arange(0.0, 20e-9, 10e-12)
    signal = np.where(time < 15e-9, 0.0, 1.0)
    assert measure.longest_stay(time, signal, 0.18, 1.62) == pytest.approx(5e-9, abs=20e-12)


def test_longest_stay_needs_a_band():
    time, signal = clock([(5e-9, 5.5e-9)])
    with pytest.raises(MeasureError):
        measure.longest_stay(time, signal, 1.62, 0.18)


def test_edge_time_takes_the_slower_edge_in_both_orders():
    time = np.arange(0.0, 60e-9, 2e-12)
    for rise, fall in ((40e-12, 80e-12), (80e-12, 40e-12)):
        signal = np.zeros_like(time)
        for start in np.arange(5e-9, 55e-9, 1e-9):
            up = np.clip((time - start) / (rise / 0.8) + 0.5, 0, 1)
            down = np.clip((time - start - 0.5e-9) / (fall / 0.8) + 0.5, 0, 1)
            signal += up - down
        edge = measure.edge_time(time, 1.8 * signal, 0.18, 1.62, 10e-9, 50e-9)
        assert edge == pytest.approx(80e-12, abs=3e-12)


def test_edge_time_without_edges_fails():
    time = np.arange(0.0, 60e-9, 10e-12)
    with pytest.raises(MeasureError):
        measure.edge_time(time, np.zeros_like(time), 0.18, 1.62, 10e-9, 50e-9)


def test_edge_delays_keep_their_sign():
    pulses = [(k * 1e-9, (k + 0.5) * 1e-9) for k in range(5, 55)]
    time, source = clock(pulses)
    for rise, fall in ((20e-12, 12e-12), (12e-12, 20e-12)):
        output = records.pulse_train(time, [(r + rise, f + fall) for r, f in pulses])
        found = measure.edge_delays(time, source, output, 0.9, 10e-9, 50e-9)
        assert found == pytest.approx((rise, fall), abs=1e-12)


def test_edge_delays_with_a_missing_output_edge_fail():
    pulses = [(k * 1e-9, (k + 0.5) * 1e-9) for k in range(5, 55)]
    time, source = clock(pulses)
    output = records.pulse_train(time, [(r + 20e-12, f + 20e-12) for r, f in pulses
                                        if abs(r - 30e-9) > 1e-12])
    with pytest.raises(MeasureError, match="no output edge"):
        measure.edge_delays(time, source, output, 0.9, 10e-9, 50e-9)


def test_edges_between_counts_both_ways():
    time, signal = clock([(5e-9, 5.5e-9), (6e-9, 6.5e-9), (20e-9, 20.5e-9)])
    assert measure.edges_between(time, signal, 0.9, 4e-9, 7e-9) == 4
    assert measure.edges_between(time, signal, 0.9, 7e-9, 19e-9) == 0

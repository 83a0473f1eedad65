"""Tests of the bench figures on synthetic records"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import post  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_osc_figures_of_a_settled_record(tmp_path, capsys):
    records.write(tmp_path / "wave.txt",
                  records.oscillator(amplitude=0.66, duty=0.48, dip=0.005, freq=1.02e9))
    post.osc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["amp_error_pct"] == pytest.approx(10.0, abs=0.2)
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.2)
    assert values["cm_dip_mv"] == pytest.approx(5.0, rel=0.05)
    assert values["f_ghz"] == pytest.approx(1.02, rel=1e-4)


def test_osc_voids_an_unsettled_record(tmp_path, capsys):
    # the amplitude still moves by about 1% between the last two windows
    records.write(tmp_path / "wave.txt", records.oscillator(growth_tau=60e-9))
    with pytest.raises(MeasureError, match="not settled"):
        post.osc(tmp_path)
    assert "amp_error_pct" not in capsys.readouterr().out


def test_osc_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.osc(tmp_path)


def stepped_oscillator(step_time, before, after, stop=300e-9, freq=1.0e9):
    """A regulated oscillator whose amplitude steps once, from before to after."""
    record = records.oscillator(stop=stop, freq=freq, amplitude=before)
    mode = 0.5 * (record["tankp"] + record["tankn"])
    differential = record["tankp"] - record["tankn"]
    differential = np.where(record["time"] >= step_time, differential * after / before,
                            differential)
    record["tankp"], record["tankn"] = mode + differential / 2, mode - differential / 2
    return record


@pytest.mark.parametrize("freq", [0.945e9, 0.93e9])
def test_osc_windows_hold_50_cycles_at_the_lowest_frequency(tmp_path, capsys, freq):
    records.write(tmp_path / "wave.txt", records.oscillator(freq=freq, duty=0.49))
    post.osc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["duty_pct"] == pytest.approx(49.0, abs=0.2)
    assert values["f_ghz"] == pytest.approx(freq * 1e-9, rel=1e-4)


def test_osc_windows_below_50_cycles_fail(tmp_path, capsys):
    # 0.90 GHz gives 49.5 periods in 55 ns, so no window holds 50 whole cycles
    records.write(tmp_path / "wave.txt", records.oscillator(freq=0.90e9))
    with pytest.raises(MeasureError, match="at least 50"):
        post.osc(tmp_path)
    assert "duty_pct" not in capsys.readouterr().out


def test_osc_reads_the_last_two_55_ns_windows(tmp_path, capsys):
    # a 3.3% step 112 ns before the end lies just before both windows
    records.write(tmp_path / "wave.txt", stepped_oscillator(188e-9, 0.60, 0.62))
    post.osc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["amp_error_pct"] == pytest.approx(100 * (0.62 / 0.60 - 1), abs=0.2)


@pytest.mark.parametrize("before, after", [(0.60, 0.62), (0.62, 0.60)])
def test_osc_step_inside_the_earlier_window_fails(tmp_path, capsys, before, after):
    # 10 ns of the earlier window still holds the old level, 0.6% apart
    records.write(tmp_path / "wave.txt", stepped_oscillator(200e-9, before, after))
    with pytest.raises(MeasureError, match="not settled"):
        post.osc(tmp_path)
    assert "amp_error_pct" not in capsys.readouterr().out


def top_record(path, count, freq=1.0e9):
    tck_period, step = 20e-9, 50e-12
    time = np.arange(0, 700e-9, step)
    tck = np.where((time / tck_period) % 1.0 < 0.5, records.VDD, 0.0)
    clock = np.where((time * freq) % 1.0 < 0.5, records.VDD, 0.0)
    start = np.where(time >= 40e-9, records.VDD, 0.0)
    serial_time, serial_tck, ready, so = records.serial(count, lead=22)
    ready = np.interp(time, serial_time, ready)
    so = np.interp(time, serial_time, so)
    vdd = records.VDD * np.ones_like(time)
    idd = 2e-3 * np.ones_like(time)
    differential = 0.63 * np.sin(2 * np.pi * freq * time)
    records.write(path, {"time": time, "clk": clock, "tck": tck, "ready": ready, "so": so,
                         "start": start, "vdd": vdd, "idd": idd, "tankp": 0.8 + differential / 2,
                         "tankn": 0.8 - differential / 2, "vref": 0.3 * np.ones_like(time)})


def test_top_count_error_and_power(tmp_path, capsys):
    top_record(tmp_path / "wave.txt", 41)
    post.top(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["freq_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert values["count"] == 41
    assert values["count_implied"] == pytest.approx(40.0, rel=1e-3)
    assert values["count_error"] == pytest.approx(1.0, abs=0.05)
    assert values["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert values["amp_error_pct"] == pytest.approx(5.0, abs=0.2)
    assert values["duty_pct"] == pytest.approx(50.0, abs=0.5)


def test_top_with_a_halved_count(tmp_path, capsys):
    top_record(tmp_path / "wave.txt", 20)
    post.top(tmp_path)
    assert figures(capsys.readouterr().out)["count_error"] == pytest.approx(-20.0, abs=0.05)


def tune_record(path, freq_of):
    levels = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 0.9]
    wave = records.staircase(levels, 130e-9, freq_of, first=300e-9)
    wave["vctrl"] = wave.pop("level")
    records.write(path, wave)


def test_tune_span_and_monotonicity(tmp_path, capsys):
    # 1 GHz at 0.9 V falling by 1% of f0 for every 0.2 V
    tune_record(tmp_path / "wave.txt", lambda vctrl: 1e9 * (1 - 0.05 * (vctrl - 0.9)))
    post.tune(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["f0_ghz"] == pytest.approx(1.0, rel=1e-4)
    assert values["span_pct"] == pytest.approx(6.0, abs=0.02)
    assert values["monotonic_pct"] == pytest.approx(1.0, abs=0.02)
    assert values["resolution_pct"] < 0.01


def test_tune_reversal_is_negative(tmp_path, capsys):
    table = {0.3: 1.03, 0.5: 1.02, 0.7: 1.025, 0.9: 1.0, 1.1: 0.99, 1.3: 0.98, 1.5: 0.97}
    tune_record(tmp_path / "wave.txt", lambda vctrl: 1e9 * table[round(vctrl, 1)])
    post.tune(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["monotonic_pct"] == pytest.approx(-0.5, abs=0.02)
    assert values["span_pct"] == pytest.approx(6.0, abs=0.02)


def test_tune_rising_span_keeps_its_sense(tmp_path, capsys):
    tune_record(tmp_path / "wave.txt", lambda vctrl: 1e9 * (1 + 0.05 * (vctrl - 0.9)))
    post.tune(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["span_pct"] == pytest.approx(6.0, abs=0.02)
    assert values["monotonic_pct"] == pytest.approx(1.0, abs=0.02)


def test_tune_with_a_missing_plateau(tmp_path):
    levels = [0.3, 0.5, 0.7, 0.9, 1.1, 1.5, 0.9]
    wave = records.staircase(levels, 130e-9, lambda vctrl: 1e9, first=300e-9)
    wave["vctrl"] = wave.pop("level")
    records.write(tmp_path / "wave.txt", wave)
    with pytest.raises(MeasureError):
        post.tune(tmp_path)


def span_record(path, high, low, first=320e-9, second=330e-9):
    wave = records.staircase([0.3, 1.5], second, lambda vctrl: high if vctrl < 1 else low,
                             first=first)
    wave["vctrl"] = wave.pop("level")
    records.write(path, wave)


@pytest.mark.parametrize("high, low", [(0.91e9, 0.89e9), (0.89e9, 0.91e9)])
def test_span_of_two_plateaus(tmp_path, capsys, high, low):
    span_record(tmp_path / "wave.txt", high, low)
    post.span(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["f_high_ghz"] == pytest.approx(high * 1e-9, rel=1e-4)
    assert values["f_low_ghz"] == pytest.approx(low * 1e-9, rel=1e-4)
    # 20 MHz over a centre of 900 MHz
    assert values["span_pct"] == pytest.approx(100 * 0.02 / 0.9, abs=0.005)


def test_span_needs_two_windows_of_50_cycles(tmp_path):
    # 80 ns at 0.9 GHz holds 72 cycles, fewer than the 100 asked
    span_record(tmp_path / "wave.txt", 0.91e9, 0.89e9, second=80e-9)
    with pytest.raises(MeasureError, match="fewer than 100 cycles"):
        post.span(tmp_path)


def test_span_refuses_a_drifting_amplitude(tmp_path):
    wave = records.staircase([0.3, 1.5], 330e-9, lambda vctrl: 0.9e9, first=320e-9)
    wave["vctrl"] = wave.pop("level")
    # the amplitude still grows by 2% over the last 110 ns
    growth = 1 + 0.02 * np.clip((wave["time"] - 540e-9) / 110e-9, 0, 1)
    middle = 0.5 * (wave["tankp"] + wave["tankn"])
    half = 0.5 * (wave["tankp"] - wave["tankn"]) * growth
    wave["tankp"], wave["tankn"] = middle + half, middle - half
    records.write(tmp_path / "wave.txt", wave)
    with pytest.raises(MeasureError, match="not settled"):
        post.span(tmp_path)


LARGE_STEPS = [0.24, 0.32]


def agc_record(path, levels, ring, taus=(20e-9, 20e-9, 20e-9, 20e-9)):
    """Envelope steps that follow VREF, with a chosen ringing and time constant a step."""
    wave = records.staircase(levels, 200e-9, lambda value: 1e9, first=300e-9)
    time, vref = wave["time"], wave["level"]
    edges = 300e-9 + 200e-9 * np.arange(len(levels) - 1)
    amplitude = 2 * levels[0] * np.ones_like(time)
    for edge, before, after, tau in zip(edges, levels[:-1], levels[1:], taus):
        later = time >= edge
        shape = 1 - np.exp(-(time[later] - edge) / tau) * (
            np.cos(2 * np.pi * (time[later] - edge) / 80e-9) if ring else 1)
        amplitude[later] += 2 * (after - before) * shape
    phase = 2 * np.pi * 1e9 * time
    differential = amplitude * np.sin(phase)
    records.write(path, {"time": time, "tankp": 0.8 + differential / 2,
                         "tankn": 0.8 - differential / 2, "vref": vref})


@pytest.mark.parametrize("levels", [[0.3, 0.315, 0.3], [0.3, 0.285, 0.3]])
def test_agc_overdamped_steps(tmp_path, capsys, levels):
    agc_record(tmp_path / "wave.txt", levels + LARGE_STEPS, ring=False)
    post.agc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["overshoot_pct"] < 1.0
    # a 25% error decays as exp(-t/20 ns) to 0.3% in 20 ln(83.3) ns
    assert values["recovery_ns"] == pytest.approx(20 * np.log(0.25 / 0.003), abs=1.0)


@pytest.mark.parametrize("levels", [[0.3, 0.315, 0.3], [0.3, 0.285, 0.3]])
def test_agc_ringing_steps(tmp_path, capsys, levels):
    agc_record(tmp_path / "wave.txt", levels + LARGE_STEPS, ring=True)
    post.agc(tmp_path)
    # 1 - exp(-t/20) cos(2 pi t/80) peaks 16.5% past the final level, near t = 33 ns
    assert figures(capsys.readouterr().out)["overshoot_pct"] == pytest.approx(16.5, abs=0.5)


# the imbalance 2 ns before the synthetic tank starts to grow
KICKS = (48e-9, 48e-9)


@pytest.mark.parametrize("taus", [(18e-9, 22e-9), (22e-9, 18e-9)])
def test_agc_recovery_is_the_slower_step(tmp_path, capsys, taus):
    agc_record(tmp_path / "wave.txt", [0.3, 0.315, 0.3] + LARGE_STEPS, ring=False,
               taus=(20e-9, 20e-9) + taus)
    post.agc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["recovery_ns"] == pytest.approx(22 * np.log(0.25 / 0.003), abs=1.0)


def test_agc_plateaus_with_the_pin_below_its_source(tmp_path, capsys):
    # the pin sits 1.1 mV under each source level with a ripple of 0.3 mV, astride 0.3185 V
    agc_record(tmp_path / "wave.txt", [0.3, 0.315, 0.3] + LARGE_STEPS, ring=False)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(tmp_path / "wave.txt", skiprows=1)
    column = names.index("vref")
    data[:, column] += -0.0011 + 0.0003 * np.sin(2 * np.pi * 2e9 * data[:, 0])
    records.write(tmp_path / "wave.txt", {name: data[:, k] for k, name in enumerate(names)})
    post.agc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["recovery_ns"] == pytest.approx(20 * np.log(0.25 / 0.003), abs=1.0)


def test_agc_without_the_large_steps(tmp_path):
    agc_record(tmp_path / "wave.txt", [0.3, 0.315, 0.3], ring=False)
    with pytest.raises(MeasureError, match="plateaus"):
        post.agc(tmp_path)


def startup_record(path, first_tau, restart_tau, enables=((0.0, 400e-9), (500e-9, 950e-9)),
                   presets=2, tail_delays=(12e-9, 9e-9)):
    time = records.uneven_time(1000e-9, 10e-12)
    envelope = np.full_like(time, 1e-4)
    en = np.zeros_like(time)
    presetting = np.zeros_like(time)
    preset = np.zeros_like(time)
    tail = np.full_like(time, 1e-9)
    # any start after the restart grows as the restart does
    taus = (first_tau,) + (restart_tau,) * (len(enables) - 1)
    delays = tuple(tail_delays) + (tail_delays[-1],) * (len(enables) - 2)
    for number, ((on, off), tau, delay) in enumerate(zip(enables, taus, delays)):
        # the tank grows 50 ns after each enable, presetting for 30 ns
        inside = (time >= on) & (time < off)
        growth = 0.6 * (1 - np.exp(-np.maximum(time - on - 50e-9, 0) / tau))
        envelope = np.where(inside, np.maximum(growth, 1e-4), envelope)
        en = np.where(inside & (time > on), records.VDD, en)
        if number < presets:
            presetting = np.where(inside & (time < on + 30e-9), records.VDD, presetting)
        preset = np.where(inside, 0.9 * np.minimum((time - on) / 30e-9, 1.0) + 0.05, preset)
        # the tail ramps to 1 mA over 2 ns, through half of it at the given delay
        ramp = 1e-3 * np.clip((time - on - delay) / 2e-9 + 0.5, 0.0, 1.0)
        tail = np.where(inside, np.maximum(ramp, 1e-9), tail)
    differential = envelope * np.sin(2 * np.pi * 1e9 * time)
    idd = np.where(en > 0, 2e-3, 0.25e-6)
    records.write(path, {
        "time": time, "tankp": 0.8 + differential / 2, "tankn": 0.8 - differential / 2,
        "en": en, "vdd": records.VDD * np.ones_like(time), "preset": preset,
        "presetting": presetting, "idd": idd, "tail": tail})


@pytest.mark.parametrize("first_tau, restart_tau", [(40e-9, 25e-9), (25e-9, 40e-9)])
def test_startup_worst_of_both_starts(tmp_path, capsys, first_tau, restart_tau):
    startup_record(tmp_path / "wave.txt", first_tau, restart_tau)
    post.startup(tmp_path, KICKS)
    values = figures(capsys.readouterr().out)
    assert values["preset_v"] == pytest.approx(0.95, abs=0.01)
    assert values["release_ns"] == pytest.approx(30, abs=0.1)
    assert values["idd_off_ua"] == pytest.approx(0.25, rel=1e-3)
    # 1 - exp(-t/tau) reaches 0.9 at tau ln 10 after the 50 ns delay
    assert values["first_ns"] == pytest.approx(50 + 1e9 * first_tau * np.log(10), abs=1.0)
    assert values["restart_ns"] == pytest.approx(50 + 1e9 * restart_tau * np.log(10), abs=1.0)
    assert values["time_ns"] == pytest.approx(50 + 40 * np.log(10), abs=1.0)


@pytest.mark.parametrize("first_tau, restart_tau", [(30e-9, 25e-9), (25e-9, 30e-9)])
def test_startup_loop_settling_from_each_handover(tmp_path, capsys, first_tau, restart_tau):
    startup_record(tmp_path / "wave.txt", first_tau, restart_tau)
    post.startup(tmp_path, KICKS)
    values = figures(capsys.readouterr().out)
    # growth starts 20 ns after the hand-over and comes within 0.3% at tau ln(1/0.003)
    assert values["first_settle_ns"] == pytest.approx(20 + 1e9 * first_tau * np.log(1 / 0.003),
                                                      abs=1.0)
    assert values["restart_settle_ns"] == pytest.approx(
        20 + 1e9 * restart_tau * np.log(1 / 0.003), abs=1.0)
    assert values["settle_ns"] == pytest.approx(20 + 30 * np.log(1 / 0.003), abs=1.0)


def test_startup_needs_a_handover_after_the_restart(tmp_path):
    startup_record(tmp_path / "wave.txt", 30e-9, 30e-9, presets=1)
    with pytest.raises(MeasureError, match="preset releases"):
        post.startup(tmp_path, KICKS)


def test_startup_needs_the_restart(tmp_path):
    startup_record(tmp_path / "wave.txt", 40e-9, 40e-9, enables=((0.0, 1.0),))
    with pytest.raises(MeasureError, match="enable edges"):
        post.startup(tmp_path, KICKS)


def test_startup_needs_the_restart_ended_by_en(tmp_path):
    # the restart's figures are read before EN falls again, so that fall must be there
    startup_record(tmp_path / "wave.txt", 40e-9, 40e-9, enables=((0.0, 400e-9), (500e-9, 1.0)))
    with pytest.raises(MeasureError, match="enable edges"):
        post.startup(tmp_path, KICKS)


def test_startup_reads_the_restart_before_the_next_start(tmp_path, capsys):
    # a third start after a short EN-low pulse leaves the first two starts' figures alone
    startup_record(tmp_path / "wave.txt", 40e-9, 25e-9,
                   enables=((0.0, 400e-9), (500e-9, 900e-9), (920e-9, 1.0)))
    post.startup(tmp_path, KICKS)
    values = figures(capsys.readouterr().out)
    assert values["restart_ns"] == pytest.approx(50 + 25 * np.log(10), abs=1.0)
    assert values["final_v"] == pytest.approx(0.6, rel=0.01)


def test_startup_bench_prints_both_groups(tmp_path, monkeypatch):
    print("checking that the startup bench runs the start-up and qualification figures")
    called = []
    monkeypatch.setattr(post, "startup", lambda folder: called.append(("startup", folder)))
    monkeypatch.setattr(post, "qual", lambda folder: called.append(("qual", folder)))
    post.BENCHES["startup"](tmp_path)
    assert called == [("startup", tmp_path), ("qual", tmp_path)]


@pytest.mark.parametrize("kicks", [(30e-9, 48e-9), (48e-9, 30e-9)])
def test_startup_imbalance_that_decays_fails(tmp_path, kicks):
    # given 20 ns before growth, the tank is still quiet 10 ns after the imbalance
    startup_record(tmp_path / "wave.txt", 40e-9, 25e-9)
    with pytest.raises(MeasureError, match="no gain yet"):
        post.startup(tmp_path, kicks)


@pytest.mark.parametrize("kicks", [(60e-9, 48e-9), (48e-9, 60e-9)])
def test_startup_from_noise_fails(tmp_path, kicks):
    # given 10 ns after growth began, the tank is already swinging
    startup_record(tmp_path / "wave.txt", 40e-9, 25e-9)
    with pytest.raises(MeasureError, match="started from noise"):
        post.startup(tmp_path, kicks)


def test_startup_reads_the_imbalance_delays():
    print("reading the imbalance delays from the lengths file")
    first, restart = post.kick_delays()
    assert 5e-9 < first < 50e-9 and 5e-9 < restart < 50e-9
    values = post.lengths.read()
    assert (first, restart) == (values["kick_delay"], values["restart_kick_delay"])


def test_startup_without_imbalance_delays_fails(monkeypatch):
    monkeypatch.setattr(post.lengths, "read", lambda: {"kick_delay": 14e-9})
    with pytest.raises(MeasureError, match="restart_kick_delay"):
        post.kick_delays()


@pytest.mark.parametrize("tail_delays", [(12e-9, 9e-9), (9e-9, 12e-9)])
def test_startup_tail_release_is_the_later_start(tmp_path, capsys, tail_delays):
    startup_record(tmp_path / "wave.txt", 30e-9, 30e-9, tail_delays=tail_delays)
    post.startup(tmp_path, KICKS)
    values = figures(capsys.readouterr().out)
    assert values["first_tail_ns"] == pytest.approx(1e9 * tail_delays[0], abs=0.05)
    assert values["restart_tail_ns"] == pytest.approx(1e9 * tail_delays[1], abs=0.05)
    assert values["tail_ns"] == pytest.approx(12.0, abs=0.05)


def test_startup_tail_that_never_conducts_fails(tmp_path):
    startup_record(tmp_path / "wave.txt", 30e-9, 30e-9, tail_delays=(12e-9, 2e-6))
    with pytest.raises(MeasureError, match="never conducted"):
        post.startup(tmp_path, KICKS)


def test_startup_tail_conducting_before_the_edge_fails(tmp_path):
    # a negative delay puts the half value before the enable edge of the restart
    startup_record(tmp_path / "wave.txt", 30e-9, 30e-9, tail_delays=(12e-9, -5e-9))
    with pytest.raises(MeasureError, match="already carried"):
        post.startup(tmp_path, KICKS)


def test_startup_without_the_tail_fails(tmp_path):
    startup_record(tmp_path / "wave.txt", 30e-9, 30e-9)
    path = tmp_path / "wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="lacks tail"):
        post.startup(tmp_path, KICKS)


def test_startup_restart_must_settle(tmp_path):
    # a restart still growing at the end of the record gives no figure
    startup_record(tmp_path / "wave.txt", 40e-9, 200e-9)
    with pytest.raises(MeasureError, match="not settled"):
        post.startup(tmp_path, KICKS)


def test_trim_step_and_reach(tmp_path, capsys):
    # 0.5% of f per code, with a 0.8% step between codes 15 and 16
    def freq_of(code, vctrl):
        base = 1.1e9 * 0.995 ** code * (0.997 if code >= 16 else 1.0)
        return base * (1 + 0.02 * (0.9 - vctrl))

    print("trim figures of two decks split at code 16")
    records.trim(tmp_path, freq_of)
    post.trim(tmp_path)
    out = capsys.readouterr().out
    values = figures(out)
    assert "codes 15 and 16" in out
    assert values["step_pct"] == pytest.approx(100 * (1 - 0.995 * 0.997), abs=0.01)
    assert values["f_highest_ghz"] == pytest.approx(1.1 * 1.012, rel=1e-4)
    assert values["f_lowest_ghz"] == pytest.approx(1.1 * 0.995 ** 31 * 0.997 * 0.988, rel=1e-4)
    assert values["f_code16_ghz"] == pytest.approx(1.1 * 0.995 ** 16 * 0.997, rel=1e-4)
    assert values["code16_repeat_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("code, size", [(5, 0.009), (24, 0.0095)])
def test_trim_largest_step_in_either_deck(tmp_path, capsys, code, size):
    # one large step in the first or the second deck, beside a smaller one in the other
    other = 29 if code < 16 else 3

    def freq_of(point, vctrl):
        factor = 0.995 ** point
        factor *= (1 - size) if point > code else 1.0
        factor *= (1 - 0.007) if point > other else 1.0
        return 1.1e9 * factor

    records.trim(tmp_path, freq_of)
    post.trim(tmp_path)
    out = capsys.readouterr().out
    assert f"codes {code} and {code + 1}" in out
    expected = 1 - 0.995 * (1 - size)
    assert figures(out)["step_pct"] == pytest.approx(100 * expected, abs=0.01)


def test_trim_needs_both_decks(tmp_path):
    plans = {"high": records.TRIM_PLANS["high"]}
    records.trim(tmp_path, lambda code, vctrl: 1e9 * 0.995 ** code, plans)
    with pytest.raises(MeasureError, match="no waveform file"):
        post.trim(tmp_path)


def test_trim_without_the_reach_point_fails(tmp_path):
    plans = dict(records.TRIM_PLANS)
    plans["low"] = plans["low"][:-1]
    records.trim(tmp_path, lambda code, vctrl: 1e9 * 0.995 ** code, plans)
    with pytest.raises(MeasureError, match=r"reach point \(31, 1.5\)"):
        post.trim(tmp_path)


def test_trim_with_a_garbled_record_fails(tmp_path):
    records.trim(tmp_path, lambda code, vctrl: 1e9 * 0.995 ** code)
    path = tmp_path / "low" / "wave.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="low/wave.txt:41"):
        post.trim(tmp_path)


# Standby current

def standby_record(path, early, late, en_high_at=None, stop=2e-6):
    time = records.uneven_time(stop, 1e-9)
    idd = np.where(time < 0.75 * stop, early, late)
    en = np.zeros_like(time)
    if en_high_at is not None:
        en = np.where(time > en_high_at, records.VDD, 0.0)
    records.write(path, {"time": time, "vdd": records.VDD * np.ones_like(time), "en": en,
                         "idd": idd})


@pytest.mark.parametrize("early, late", [(3e-6, 1.5e-6), (1.5e-6, 3e-6)])
def test_standby_current_of_the_last_quarter(tmp_path, capsys, early, late):
    print(f"standby record stepping from {early * 1e6} to {late * 1e6} uA")
    standby_record(tmp_path / "wave.txt", early, late)
    post.standby(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["idd_ua"] == pytest.approx(1e6 * late, rel=0.01)
    assert values["idd_earlier_ua"] == pytest.approx(1e6 * early, rel=0.01)


def test_standby_with_en_high_fails(tmp_path):
    standby_record(tmp_path / "wave.txt", 1e-6, 1e-6, en_high_at=1e-6)
    with pytest.raises(MeasureError, match="EN rose"):
        post.standby(tmp_path)


def test_standby_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        post.standby(tmp_path)


# clock qualification

QUAL_STARTS = [(1e-9, 120e-9), (220e-9, 330e-9), (350e-9, 430e-9)]
QUAL_EARLY = (450e-9, 480e-9)
QUAL_STOP = 500e-9


def qual_columns(**options):
    return records.qualified_clock(QUAL_STARTS, QUAL_STOP, early=QUAL_EARLY, **options)


def qual_record(path, **changes):
    columns = qual_columns()
    columns.update(changes)
    records.write(path, columns)
    return columns


def test_qual_figures_of_a_clean_record(tmp_path, capsys):
    qual_record(tmp_path / "wave.txt")
    post.qual(tmp_path)
    output = capsys.readouterr().out
    values = figures(output)
    assert values["period_ps"] == pytest.approx(1000.0, rel=1e-3)
    assert values["runts"] == 0
    assert values["stay_ratio"] == pytest.approx(1.0, abs=0.1)
    assert values["div8_false_edges"] == 0
    assert values["div8_runts"] == 0
    assert values["div8_period_ps"] == pytest.approx(8000.0, rel=1e-3)
    # the fourth CLK rise after the one that raises CLK_OK, less CLK_OK's own 80 ps
    assert values["div8_first_periods"] == pytest.approx(3.22, abs=0.01)
    # the first whole converter cycle 41 ns after EN, plus CLK_OK's own 80 ps
    assert values["ok_delay_ns"] == pytest.approx(41.08, abs=0.05)
    assert values["gate_skew_ps"] == pytest.approx(0.0, abs=1.0)
    assert "start 4: EN falls 30.0 ns after it rises" in output


def test_qual_finds_a_false_pulse_and_divider_edges(tmp_path, capsys):
    columns = qual_columns()
    time = columns["time"]

    # a 30 ns mid-rail stay and a 150 ps runt after the restart, a 2 ns DIV8 pulse before CLK_OK
    plateau = np.where((time > 225e-9) & (time < 255e-9), 0.9, 0.0)
    runt = records.pulse_train(time, [(236e-9, 236.15e-9)])
    columns["clktree"] = np.maximum(columns["clktree"], plateau)
    columns["clk"] = np.maximum(columns["clk"], runt)
    columns["div8"] = np.maximum(columns["div8"],
                                 records.pulse_train(time, [(240e-9, 242e-9)]))
    records.write(tmp_path / "wave.txt", columns)
    post.qual(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["clk_runts"] == 1
    assert values["clktree_runts"] == 0
    assert values["runts"] == 1
    assert values["clktree_stay_ratio"] == pytest.approx(30e-9 / 40e-12, rel=0.02)
    assert values["stay_ratio"] == values["clktree_stay_ratio"]
    assert values["div8_false_edges"] == 2
    assert values["div8_runts"] == 0


def test_qual_counts_divider_runts_against_its_own_period(tmp_path, capsys):
    # CLK_OK rises at 262.08 ns; DIV8 pulses of 3.5 ns (44%) and 3.0 ns (37.5%) of 8 ns
    columns = qual_columns()
    time = columns["time"]
    pulses = [(264.3e-9, 267.8e-9), (272.3e-9, 275.3e-9)]
    pulses += [(t, t + 4e-9) for t in np.arange(280.3e-9, 325e-9, 8e-9)]
    columns["div8"] = np.maximum(
        np.where((time < 250e-9) | (time > 330e-9), columns["div8"], 0.0),
        records.pulse_train(time, pulses))
    records.write(tmp_path / "wave.txt", columns)
    post.qual(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["div8_runts"] == 1
    assert values["div8_false_edges"] == 0


def test_qual_counts_a_divider_runt_right_after_clk_ok(tmp_path, capsys):
    # a 300 ps pulse 20 ps after CLK_OK, as an unreset divider gives, and the 2.9 ns low
    # time that it leaves before the divider's first edge
    columns = qual_columns()
    time = columns["time"]
    columns["div8"] = np.maximum(columns["div8"],
                                 records.pulse_train(time, [(42.1e-9, 42.4e-9)]))
    records.write(tmp_path / "wave.txt", columns)
    post.qual(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["div8_runts"] == 2
    assert values["div8_first_periods"] == pytest.approx(0.02, abs=0.01)


def test_qual_leaves_out_the_divider_pulse_cut_at_the_enable_fall(tmp_path, capsys):
    # DIV8 rises 1 ns before EN falls and is cut as the gate closes
    columns = qual_columns()
    time = columns["time"]
    columns["div8"] = np.maximum(columns["div8"],
                                 records.pulse_train(time, [(329e-9, 330.9e-9)]))
    records.write(tmp_path / "wave.txt", columns)
    post.qual(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["div8_runts"] == 0


def test_qual_takes_the_soonest_first_divider_edge_in_either_order(tmp_path, capsys):
    # one start's DIV8 toggles from the third CLK rise after CLK_OK instead of the fourth
    for soon in (0, 1):
        columns = qual_columns()
        other = records.qualified_clock(QUAL_STARTS, QUAL_STOP, early=QUAL_EARLY,
                                        div8_delay=-0.7e-9)
        rise, fall = QUAL_STARTS[soon]
        span = (columns["time"] > rise) & (columns["time"] < fall + 10e-9)
        columns["div8"] = np.where(span, other["div8"], columns["div8"])
        records.write(tmp_path / "wave.txt", columns)
        post.qual(tmp_path)
        values = figures(capsys.readouterr().out)
        assert values["div8_first_periods"] == pytest.approx(2.22, abs=0.01)


def test_qual_takes_the_worse_of_both_outputs_in_either_order(tmp_path, capsys):
    for worse in ("clk", "clktree"):
        columns = qual_columns()
        time = columns["time"]
        columns[worse] = np.maximum(columns[worse],
                                    records.pulse_train(time, [(236e-9, 236.15e-9)]))
        records.write(tmp_path / "wave.txt", columns)
        post.qual(tmp_path)
        values = figures(capsys.readouterr().out)
        assert values[f"{worse}_runts"] == 1
        assert values["runts"] == 1


def test_qual_gate_skew_has_the_sign_of_rise_less_fall(tmp_path, capsys):
    for rise, fall in ((30e-12, 20e-12), (20e-12, 30e-12)):
        records.write(tmp_path / "wave.txt", qual_columns(gate_rise=rise, gate_fall=fall))
        post.qual(tmp_path)
        values = figures(capsys.readouterr().out)
        assert values["gate_rise_ps"] == pytest.approx(1e12 * rise, abs=1.0)
        assert values["gate_skew_ps"] == pytest.approx(1e12 * (rise - fall), abs=1.0)


@pytest.mark.parametrize("first_fall, slow", [(120e-9, 0), (100e-9, 1)])
def test_qual_reads_the_steady_clock_before_the_longest_start_ends(tmp_path, capsys,
                                                                  first_fall, slow):
    # the first start runs 79 or 59 ns after CLK_OK, the second 68 ns; the longer one has a
    # slower clock
    starts = [(1e-9, first_fall)] + QUAL_STARTS[1:]
    columns = records.qualified_clock(starts, QUAL_STOP, early=QUAL_EARLY)
    rise, fall = starts[slow]
    other = records.qualified_clock(starts, QUAL_STOP, early=QUAL_EARLY, period=1.25e-9,
                                    delay=32.5e-9)
    span = (columns["time"] > rise - 1e-9) & (columns["time"] < fall + 10e-9)
    for name in ("conv", "clk", "clktree", "div8", "clk_ok"):
        columns[name] = np.where(span, other[name], columns[name])
    records.write(tmp_path / "wave.txt", columns)
    post.qual(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["period_ps"] == pytest.approx(1250.0, rel=1e-3)
    assert values["div8_period_ps"] == pytest.approx(10000.0, rel=1e-3)


def test_qual_with_a_start_that_never_qualifies_fails(tmp_path):
    columns = qual_columns()
    time = columns["time"]
    columns["clk_ok"] = np.where((time > 50e-9) & (time < 121e-9), records.VDD, 0.0)
    records.write(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match="CLK_OK"):
        post.qual(tmp_path)


def test_qual_without_the_early_start_fails(tmp_path):
    records.write(tmp_path / "wave.txt", records.qualified_clock(QUAL_STARTS, QUAL_STOP))
    with pytest.raises(MeasureError, match="ends early"):
        post.qual(tmp_path)


@pytest.mark.parametrize("name", ["clk", "clktree", "div8"])
def test_qual_with_a_pulse_in_the_early_start_fails(tmp_path, name):
    columns = qual_columns()
    time = columns["time"]
    columns[name] = np.maximum(columns[name], records.pulse_train(time, [(470e-9, 470.5e-9)]))
    records.write(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match=f"2 {name} edges"):
        post.qual(tmp_path)


def test_qual_with_clk_ok_in_the_early_start_fails(tmp_path):
    # EN falls after CLK_OK, so the start is a fourth qualified one
    columns = qual_columns()
    time = columns["time"]
    columns["clk_ok"] = np.maximum(columns["clk_ok"],
                                   np.where((time > 470e-9) & (time < 481e-9), records.VDD, 0.0))
    records.write(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match="CLK_OK"):
        post.qual(tmp_path)


def test_qual_without_the_converter_output_fails(tmp_path):
    columns = qual_columns()
    del columns["conv"]
    records.write(tmp_path / "wave.txt", columns)
    with pytest.raises(MeasureError, match="lacks conv"):
        post.qual(tmp_path)


def test_qual_with_a_garbled_line_fails(tmp_path):
    qual_record(tmp_path / "wave.txt")
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        post.qual(tmp_path)

"""Tests of the behavioural model and its bench's parsers"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import bench  # noqa: E402
import pelosc_model as model  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402
from pelosc_model import ModelError  # noqa: E402


# frequency

def test_ten_nanohenry_and_2p533_picofarad_give_one_gigahertz():
    assert model.frequency(2.0e-12, 0.533e-12, q=math.inf) == pytest.approx(1.0e9, rel=1e-4)


def test_series_loss_of_q12_lowers_the_frequency():
    # sqrt(1 - 1/144) = 0.996522
    assert model.frequency(2.533e-12, 0.0, q=12) == pytest.approx(0.996522e9, rel=1e-4)
    assert model.frequency(2.533e-12, 0.0) == model.frequency(2.533e-12, 0.0, 10e-9, 12.0)


def test_frequency_needs_a_capacitance():
    with pytest.raises(ModelError):
        model.frequency(-1e-12, 0.5e-12)


def test_tank_capacitance_adds_the_bits_of_the_code():
    steps = [1e-15, 2e-15, 4e-15, 8e-15, 16e-15]
    # code 10 sets bits 1 and 3
    assert model.tank_capacitance(10, 2e-12, steps) == pytest.approx(2e-12 + 10e-15)
    assert model.tank_capacitance(0, 2e-12, steps) == 2e-12
    assert model.tank_capacitance(31, 2e-12, steps) == pytest.approx(2e-12 + 31e-15)
    with pytest.raises(ModelError):
        model.tank_capacitance(32, 2e-12, steps)


def test_varactor_capacitance_between_grid_points():
    grid, values = [0.3, 0.4, 0.5], [60e-15, 80e-15, 120e-15]
    assert model.varactor_capacitance(0.45, grid, values) == pytest.approx(100e-15)
    assert model.varactor_capacitance(0.3, grid, values) == pytest.approx(60e-15)
    with pytest.raises(ModelError):
        model.varactor_capacitance(0.6, grid, values)
    with pytest.raises(ModelError):
        model.varactor_capacitance(0.4, [0.5, 0.4, 0.3], values)


# amplitude and duty cycle

def test_ten_millivolts_at_vref_0p3_is_minus_3p33_percent():
    assert 100 * model.amplitude_error(0.010, 0.30) == pytest.approx(-3.333, abs=1e-3)
    assert 100 * model.amplitude_error(-0.010, 0.30) == pytest.approx(3.333, abs=1e-3)


def test_offsets_add_in_quadrature():
    assert model.quadrature(3e-3, 4e-3) == pytest.approx(5e-3)
    assert model.quadrature(-3e-3, 4e-3) == pytest.approx(5e-3)
    assert model.quadrature(2e-3) == pytest.approx(2e-3)


def test_duty_error_of_a_known_offset():
    # asin(0.5)/pi = 1/6
    assert model.duty_error(0.15, 0.30) == pytest.approx(1 / 6)
    assert model.duty_error(-0.15, 0.30) == pytest.approx(-1 / 6)
    # small offsets: V_os/(pi*a)
    assert model.duty_error(3e-3, 0.3) == pytest.approx(3e-3 / (math.pi * 0.3), rel=1e-4)
    with pytest.raises(ModelError):
        model.duty_error(0.4, 0.3)


# phase noise

def test_leeson_at_a_point_worked_by_hand():
    # F = 4, T = 300 K, Ps = 0.28 mW, f0 = 1 GHz, QL = 10, 1 MHz:
    # 2*4*1.380649e-23*300/0.28e-3 = 1.18341e-16, times 1 + 50^2 = 2501, is 2.95971e-13
    value = model.leeson(1e6, 1e9, 4.0, 0.28e-3, 10.0, 300.0)
    assert value == pytest.approx(-125.287, abs=0.01)
    # 20 dB a decade closer in
    assert model.leeson(1e5, 1e9, 4.0, 0.28e-3, 10.0, 300.0) == pytest.approx(value + 20, abs=0.01)


def test_tank_loss_power_and_quality():
    # 1/(2*pi*1e9*10e-9*(12 + 1/12)) = 1.31714 mS
    assert model.coil_conductance(1e9) == pytest.approx(1.31714e-3, rel=1e-5)
    assert model.signal_power(0.6, 650.0) == pytest.approx(0.36 / 1300)
    assert model.loaded_q(650.0, 1e9) == pytest.approx(650 / (2 * math.pi * 10))


def test_noise_factor_counts_the_coil_noise():
    four_kt = 4 * model.BOLTZMANN * 300
    g_coil, g_rest = 1.3e-3, 0.2e-3
    assert model.noise_factor(four_kt * g_rest, g_coil, g_rest, 300) == pytest.approx(1.0)
    assert model.noise_factor(four_kt * (g_rest + 1.5e-3), g_coil, g_rest, 300) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model.noise_factor(0.0, g_coil, g_rest, 300)


# waveforms

def driven(g, c, freq=1e9, amplitude=0.6, cycles=3, step=1e-12):
    time = np.arange(0, cycles / freq + step / 2, step)
    voltage = amplitude * np.sin(2 * np.pi * freq * time)
    current = g * voltage + c * amplitude * 2 * np.pi * freq * np.cos(2 * np.pi * freq * time)
    return time, voltage, current


def test_admittance_of_a_known_load():
    time, voltage, current = driven(-1.5e-3, 120e-15)
    g, c = model.admittance(time, voltage, current, 1e9, 2)
    assert g == pytest.approx(-1.5e-3, rel=1e-3)
    assert c == pytest.approx(120e-15, rel=1e-3)


def test_admittance_keeps_the_sign_of_the_current():
    time, voltage, current = driven(1.5e-3, 120e-15)
    g, c = model.admittance(time, voltage, -current, 1e9, 2)
    assert g == pytest.approx(-1.5e-3, rel=1e-3)
    assert c == pytest.approx(-120e-15, rel=1e-3)


def test_admittance_needs_whole_cycles():
    time, voltage, current = driven(1e-3, 1e-13, cycles=1)
    with pytest.raises(ModelError):
        model.admittance(time, voltage, current, 1e9, 2)


def test_crossing_amplitude_of_a_sine_and_a_clipped_wave():
    time = np.arange(0, 5e-9, 1e-12)
    sine = 0.8 + 0.25 * np.sin(2 * np.pi * 1e9 * time)
    assert model.crossing_amplitude(time, sine, 1e9, 4) == pytest.approx(0.25, rel=1e-3)
    clipped = 0.8 + np.clip(0.5 * np.sin(2 * np.pi * 1e9 * time), -0.25, 0.25)
    assert model.crossing_amplitude(time, clipped, 1e9, 4) == pytest.approx(0.5, rel=1e-2)


def test_fit_keeps_the_capacitance_and_not_the_coil():
    freqs = np.array([0.9e9, 1.0e9, 1.1e9])
    omega = 2 * np.pi * freqs
    for inductance in (10e-9, 7e-9, 1.0):
        capacitance, fitted = model.fit_tank(freqs, omega * 2.3e-12 - 1 / (omega * inductance))
        assert capacitance == pytest.approx(2.3e-12, rel=1e-9)
        assert fitted == pytest.approx(inductance, rel=1e-6)
    with pytest.raises(ModelError):
        model.fit_tank([1e9], [0.01])


def test_balance_finds_the_sustaining_current_in_either_order():
    currents = [0.5e-3, 1.0e-3, 1.5e-3]
    conductances = [-0.5e-3, -1.5e-3, -2.5e-3]
    current, weight, index = model.balance(currents, conductances, 1.0e-3)
    assert (current, weight, index) == (pytest.approx(0.75e-3), pytest.approx(0.5), 0)
    current, _, index = model.balance(currents[::-1], conductances[::-1], 2.0e-3)
    assert (current, index) == (pytest.approx(1.25e-3), 0)
    with pytest.raises(ModelError, match="sustains"):
        model.balance(currents, conductances, 3.0e-3)


def test_threshold_of_a_sweep():
    x = np.linspace(-0.05, 0.05, 101)
    assert model.threshold(x, 20 * (x - 0.0123), 0.0) == pytest.approx(0.0123, abs=1e-9)
    assert model.threshold(x, -20 * (x + 0.004), 0.0) == pytest.approx(-0.004, abs=1e-9)
    with pytest.raises(ModelError):
        model.threshold(x, 20 * (x - 0.2), 0.0)
    with pytest.raises(ModelError):
        model.threshold(x, x**2 - 1e-4, 0.0)


# simulation results

def test_table_of_a_good_file(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("freq gtop btop\n9.0e+08 1.0e-03 1.2e-02\n1.0e+09 1.1e-03 1.4e-02\n")
    table = model.read_table(path, ["freq", "btop"], min_rows=2)
    assert list(table["freq"]) == [0.9e9, 1.0e9]
    assert table["btop"][1] == 1.4e-2


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "empty"),
    ("freq gtop\n9.0e+08 1.0e-03\n", "lacks btop"),
    ("freq gtop btop\n9.0e+08 1.0e-03\n", "2 fields, expected 3"),
    ("freq gtop btop\n9.0e+08 1.0e-03 x2\n", "could not convert"),
    ("freq gtop btop\n9.0e+08 1.0e-03 nan\n", "not finite"),
    ("freq gtop btop\n", "only 0 points"),
])
def test_table_of_a_missing_or_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_table(path, ["freq", "btop"])


def test_values_of_a_log(tmp_path):
    path = tmp_path / "tank.log"
    path.write_text("Circuit: pelosc model tank\nvg = 1.234000e-01\ncommon = 7.5e-01\n")
    assert model.read_values(path, ["vg", "common"]) == {"vg": 0.1234, "common": 0.75}


@pytest.mark.parametrize("text, message", [
    (None, "no log"),
    ("vg = 1.2e-01\n", "lacks common"),
    ("vg = 1.2e-01\ncommon = abc\n", "not a number"),
    ("vg = 1.2e-01\ncommon = 7e-1\nvg = 1.3e-01\n", "twice"),
])
def test_values_of_a_missing_or_garbled_log_fail(tmp_path, text, message):
    path = tmp_path / "tank.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_values(path, ["vg", "common"])


# bench utilities

def bench_on(netlist, header=CASES / "model_header.spice", folder=None):
    found = bench.Bench.__new__(bench.Bench)
    found.netlist, found.header, found.folder = Path(netlist), Path(header), folder
    return found


def test_varactor_units_are_read_from_the_core(capsys):
    cell = bench_on(CASES / "model_netlist.spice").varactor_cell()
    assert cell[0].startswith(".subckt model_varactors")
    assert len(cell) == 6
    assert all("cap_var_lvt" in line for line in cell[1:-1])
    assert "2 a line, in 4 instances" in capsys.readouterr().out


def test_merged_varactor_fingers_count_as_their_multiplier(tmp_path, capsys):
    text = (CASES / "model_netlist.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("X1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3",
                                 "X1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3 m=3")
                        .replace("X3 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3",
                                 "X3 VCTRL TANKN VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3 m=3"))
    cell = bench_on(path).varactor_cell()
    assert len(cell) == 6
    assert "4 a line, in 4 instances" in capsys.readouterr().out
    path.write_text(text.replace("X1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3",
                                 "X1 VCTRL TANKP VSS sky130_fd_pr__cap_var_lvt w=10 l=0.3 m=2"))
    with pytest.raises(ModelError, match="on the lines"):
        bench_on(path).varactor_cell()


def test_unequal_varactor_lines_fail(tmp_path):
    text = (CASES / "model_netlist.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("X5 VCTRL TANKN", "X5 VCTRL TANKP"))
    with pytest.raises(ModelError, match="on the lines"):
        bench_on(path).varactor_cell()
    path.write_text(text.replace(".subckt pelosc_core", ".subckt other_core"))
    with pytest.raises(ModelError, match="no pelosc_core"):
        bench_on(path).varactor_cell()


def test_mismatch_header_sets_the_switch_and_seed(tmp_path):
    text = bench_on(tmp_path / "none", folder=tmp_path).mismatch_header(7).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=7 method=trap" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_mismatch_header_without_a_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 27\n")
    with pytest.raises(ModelError, match="MC_MM_SWITCH"):
        bench_on(tmp_path / "none", header, tmp_path).mismatch_header(3)


def compare_record(path, stop=450e-9, freq=1.03e9, drift=0.0, settle_tau=30e-9):
    time = records.uneven_time(stop, 10e-12)
    phase = 2 * np.pi * freq * (time + 0.5 * drift * time**2 / stop)
    envelope = 0.3 * (1 - np.exp(-time / settle_tau))
    records.write(path, {"time": time, "tankp": 0.6 + envelope * np.sin(phase),
                         "tankn": 0.6 - envelope * np.sin(phase)})


def test_transient_frequency_of_a_settled_record(tmp_path):
    compare_record(tmp_path / "compare.txt")
    assert bench.transient_frequency(tmp_path / "compare.txt") == pytest.approx(1.03e9, rel=1e-5)


def test_transient_frequency_voids_a_drifting_record(tmp_path):
    # the frequency moves by 2% over the record, about 0.2% between the two windows
    compare_record(tmp_path / "compare.txt", drift=0.02)
    with pytest.raises(MeasureError, match="not settled"):
        bench.transient_frequency(tmp_path / "compare.txt")


def test_transient_frequency_voids_an_unsettled_amplitude(tmp_path):
    compare_record(tmp_path / "compare.txt", settle_tau=150e-9)
    with pytest.raises(MeasureError, match="not settled"):
        bench.transient_frequency(tmp_path / "compare.txt")


def test_transient_frequency_of_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.transient_frequency(tmp_path / "compare.txt")


# noise run

def test_noise_run_with_noisy_resistors(capsys):
    noise = model.read_noise(CASES / "model_noise.txt")
    assert noise["inoise_spectrum"] == pytest.approx(1.2734764636e-22)
    bench.check_resistor_noise(noise)
    assert "5 poly resistors, 4 of them on the tank" in capsys.readouterr().out


def test_silent_or_absent_resistors_fail(tmp_path):
    text = (CASES / "model_noise.txt").read_text()
    path = tmp_path / "noise.txt"
    path.write_text(text.replace("xbiasn.x0.rbody = 3.2547592703e-11", "xbiasn.x0.rbody = 0.0"))
    with pytest.raises(ModelError, match="without noise"):
        bench.check_resistor_noise(model.read_noise(path))
    path.write_text(text.replace("xgate_bias_p", "xother"))
    with pytest.raises(ModelError, match="no noise of the poly resistors"):
        bench.check_resistor_noise(model.read_noise(path))


@pytest.mark.parametrize("change, message", [
    (("inoise_spectrum", "inoise_total"), "lacks inoise_spectrum"),
    (("= 1.8321398979e-11", "= 1.83e-11 V"), "garbled"),
    (("= 2.3782761914e-16\n", "= nan\n"), "garbled"),
])
def test_garbled_noise_run_fails(tmp_path, change, message):
    path = tmp_path / "noise.txt"
    path.write_text((CASES / "model_noise.txt").read_text().replace(*change, 1))
    with pytest.raises(ModelError, match=message):
        model.read_noise(path)
    with pytest.raises(ModelError, match="no noise result"):
        model.read_noise(tmp_path / "absent.txt")

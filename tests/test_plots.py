"""Tests of the datasheet plots' data extraction"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(CASES))

import plots  # noqa: E402
import post  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402

SCHEMATIC_CELLS = "* The cells of bench tune\n.subckt pelosc_core TANKP TANKN CT VCTRL TAILG VDD VSS\n"
EXTRACTED_CELLS = ("* The cells of bench tune\n* pelosc_core, extracted by the project\n"
                   "* pelosc_core\n.subckt pelosc_core TANKP TANKN CT VCTRL TAILG VDD VSS\n")


def bench_run(run, bench, corner, cells=SCHEMATIC_CELLS):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def model_run(run, corner):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    data = json.loads((CASES / "model_curves_tt.json").read_text())
    data["corner"] = corner
    (folder / "model_curves.json").write_text(json.dumps(data))
    return folder


# Run folders

def test_bench_folder_in_one_of_several_runs(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    folder = bench_run(second, "tune", "ss")
    first.mkdir()
    print("looking up tune at ss in two runs")
    assert plots.bench_folder([first, second], "tune", "ss") == (second, folder)


def test_bench_folder_missing_or_twice(tmp_path):
    first, second = tmp_path / "one", tmp_path / "two"
    bench_run(first, "tune", "tt")
    bench_run(second, "tune", "tt")
    with pytest.raises(MeasureError, match="no tune run at ff"):
        plots.bench_folder([first], "tune", "ff")
    with pytest.raises(MeasureError, match="more than one run"):
        plots.bench_folder([first, second], "tune", "tt")


# Core source

def test_core_source_of_each_netlist(tmp_path):
    print("reading the extracted and the schematic core's netlists")
    assert plots.core_source(bench_run(tmp_path, "tune", "tt", EXTRACTED_CELLS)) == "extracted core"
    assert plots.core_source(bench_run(tmp_path, "tune", "ss", SCHEMATIC_CELLS)) == "schematic"


def test_core_source_ignores_a_later_extraction(tmp_path):
    # ngspice keeps the first pelosc_core, which here is the schematic
    cells = SCHEMATIC_CELLS + ".ends\n" + EXTRACTED_CELLS
    assert plots.core_source(bench_run(tmp_path, "tune", "tt", cells)) == "schematic"


def test_core_source_without_a_netlist_fails(tmp_path):
    folder = bench_run(tmp_path, "tune", "tt", "* The cells of bench tune\n")
    with pytest.raises(MeasureError, match="no pelosc_core"):
        plots.core_source(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice"):
        plots.core_source(folder)


# Model curves

def test_model_case_file_reads():
    print("reading the model's case file")
    curves = plots.read_model(CASES / "model_curves_tt.json", "tt")
    vctrl, freq = curves["vctrl_v"]
    assert list(vctrl) == [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5]
    assert freq[0] == 9.36e8 and freq[-1] == 9.10e8
    codes, freq = curves["code"]
    assert list(codes) == [0, 8, 16, 24, 31]
    assert freq[0] == 1.095e9 and freq[-1] == 9.28e8


def test_missing_model_names_the_file(tmp_path):
    bench_run(tmp_path, "tune", "tt")
    with pytest.raises(MeasureError, match="spec/model/tt/model_curves.json"):
        plots.model_curves([tmp_path], "tt")


def test_missing_model_stops_the_tune_plot(tmp_path):
    for corner in plots.CORNERS:
        bench_run(tmp_path, "tune", corner)
    model_run(tmp_path, "tt")
    model_run(tmp_path, "ff")
    with pytest.raises(MeasureError, match="model's curves at ss are missing"):
        plots.collect([tmp_path], "tune", post.tune_plateaus, True)


def test_model_of_another_corner_fails(tmp_path):
    model_run(tmp_path, "tt")
    path = tmp_path / "spec" / "model" / "tt" / "model_curves.json"
    with pytest.raises(MeasureError, match="expected ss"):
        plots.read_model(path, "ss")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("code"), "lacks code"),
    (lambda data: data["freq_hz_code31"].pop(), "7 values of vctrl_v against 6"),
    (lambda data: data["freq_hz_vctrl_0p9"].__setitem__(2, "fast"), "not a list of finite numbers"),
    (lambda data: data.__setitem__("vctrl_v", []), "not a list of finite numbers"),
    (lambda data: data["freq_hz_code31"].__setitem__(0, -9.36e8), "not positive"),
    (lambda data: data["code"].__setitem__(4, 32), "no trim code"),
])
def test_garbled_model_fails(tmp_path, change, message):
    data = json.loads((CASES / "model_curves_tt.json").read_text())
    change(data)
    path = tmp_path / "model_curves.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasureError, match=message):
        plots.read_model(path, "tt")


def test_model_that_is_no_json_fails(tmp_path):
    path = tmp_path / "model_curves.json"
    path.write_text('{"corner": "tt", "vctrl_v": [0.3, 0.5\n')
    with pytest.raises(MeasureError, match="model_curves.json"):
        plots.read_model(path, "tt")


# Tune plateaus

def tune_record(path, freq_of, levels=post.TUNE_LEVELS):
    wave = records.staircase(levels, 130e-9, freq_of, first=300e-9)
    wave["vctrl"] = wave.pop("level")
    records.write(path, wave)


def test_tune_plateaus_of_a_known_staircase(tmp_path):
    # 1 GHz at 0.9 V falling by 1% of f0 for every 0.2 V
    def freq_of(vctrl):
        return 1e9 * (1 - 0.05 * (vctrl - 0.9))

    tune_record(tmp_path / "wave.txt", freq_of)
    print("finding the tune plateaus of a known staircase")
    results = post.tune_plateaus(tmp_path)
    assert [level for level, _ in results] == post.TUNE_LEVELS
    for level, freq in results:
        assert freq == pytest.approx(freq_of(level), rel=1e-4)
    assert results[0][1] > results[6][1]


def test_tune_with_a_missing_plateau_fails(tmp_path):
    tune_record(tmp_path / "wave.txt", lambda vctrl: 1e9, levels=[0.3, 0.5, 0.7, 0.9, 1.1, 1.5, 0.9])
    with pytest.raises(MeasureError, match="Vctrl plateaus"):
        post.tune_plateaus(tmp_path)


def test_tune_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        post.tune_plateaus(tmp_path)


def test_tune_with_a_garbled_record_fails(tmp_path):
    tune_record(tmp_path / "wave.txt", lambda vctrl: 1e9)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="wave.txt:5001"):
        post.tune_plateaus(tmp_path)


def test_tune_record_without_vctrl_fails(tmp_path):
    wave = records.staircase(post.TUNE_LEVELS, 130e-9, lambda vctrl: 1e9, first=300e-9)
    wave.pop("level")
    records.write(tmp_path / "wave.txt", wave)
    with pytest.raises(MeasureError, match="lacks vctrl"):
        post.tune_plateaus(tmp_path)


# Trim plateaus

def trim_record(folder, freq_of, plans=records.TRIM_PLANS):
    # a coarser step than the bench's keeps the record small
    records.trim(folder, freq_of, plans, step=20e-12)


def trim_freq(code, vctrl):
    return 1.1e9 * 0.995 ** code * (1 + 0.02 * (0.9 - vctrl))


def test_trim_plateaus_of_a_known_staircase(tmp_path):
    trim_record(tmp_path, trim_freq)
    print("finding the trim plateaus of a known staircase")
    table = post.trim_table(tmp_path)
    assert set(table) == set(records.TRIM_PLAN)
    for (code, vctrl), freq in table.items():
        assert freq == pytest.approx(trim_freq(code, vctrl), rel=1e-4)

    # code 0 is the highest frequency, and the reach points lie outside the 0.9 V curve
    assert table[(0, 0.9)] > table[(1, 0.9)] > table[(31, 0.9)]
    assert table[(0, 0.3)] > table[(0, 0.9)] and table[(31, 1.5)] < table[(31, 0.9)]


def test_trim_with_a_missing_code_fails(tmp_path):
    plans = dict(records.TRIM_PLANS)
    plans["high"] = [step for step in plans["high"] if step != (12, 0.9)]
    trim_record(tmp_path, trim_freq, plans)
    with pytest.raises(MeasureError, match=r"codes \[12\]"):
        post.trim_table(tmp_path)


# Start-up envelope

def startup_record(path, enables):
    time = records.uneven_time(450e-9, 20e-12)
    envelope = np.full_like(time, 1e-4)
    en = np.zeros_like(time)
    for on, off in enables:
        inside = (time >= on) & (time < off)
        growth = 0.6 * (1 - np.exp(-(time - on) / 20e-9))
        envelope = np.where(inside, np.maximum(growth, 1e-4), envelope)
        en = np.where(inside & (time > on), records.VDD, en)

    # the tank decays with its own time constant while EN is low
    for on, off in enables:
        after = time >= off
        envelope = np.where(after & (envelope <= 1e-4),
                            0.6 * np.exp(-np.maximum(time - off, 0) / 4e-9), envelope)
    differential = envelope * np.sin(2 * np.pi * 1e9 * time)
    records.write(path, {"time": time, "tankp": 0.8 + differential / 2,
                         "tankn": 0.8 - differential / 2, "en": en,
                         "vdd": records.VDD * np.ones_like(time)})


def test_startup_envelope_and_edges(tmp_path):
    startup_record(tmp_path / "wave.txt", [(0.0, 200e-9), (300e-9, 420e-9)])
    print("reading the start-up envelope of a known record")
    centres, amplitudes, rises, falls = plots.startup_envelope(tmp_path)
    assert rises == pytest.approx([0.0, 300e-9], abs=0.1e-9)
    assert falls == pytest.approx([200e-9, 420e-9], abs=0.1e-9)
    assert centres.max() < 420e-9

    # 1 - exp(-t/20 ns) reaches 0.632 at 20 ns after each rise, and the tank decays after the fall
    assert np.interp(20e-9, centres, amplitudes) == pytest.approx(0.6 * (1 - np.exp(-1)), rel=0.04)
    assert np.interp(190e-9, centres, amplitudes) == pytest.approx(0.6, rel=3e-3)
    assert np.interp(320e-9, centres, amplitudes) == pytest.approx(0.6 * (1 - np.exp(-1)), rel=0.04)
    assert amplitudes[(centres > 205e-9) & (centres < 300e-9)].min() < 0.01


def test_startup_with_swapped_edges_fails(tmp_path):
    # EN high from the start, low at 200 ns and high again at 300 ns: one rise too few
    startup_record(tmp_path / "wave.txt", [(-1.0, 200e-9), (300e-9, 420e-9)])
    with pytest.raises(MeasureError, match="1 rising and 2 falling"):
        plots.startup_envelope(tmp_path)


def test_startup_without_the_restart_fails(tmp_path):
    startup_record(tmp_path / "wave.txt", [(0.0, 1.0)])
    with pytest.raises(MeasureError, match="1 rising and 0 falling"):
        plots.startup_envelope(tmp_path)


def test_startup_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        plots.startup_envelope(tmp_path)


# Whole plots

def test_plot_is_not_drawn_without_the_model(tmp_path, capsys):
    for corner in plots.CORNERS:
        bench_run(tmp_path / "run", "tune", corner)
    with pytest.raises(SystemExit, match="not drawn: tune"):
        plots.main([str(tmp_path / "run"), "--out", str(tmp_path), "--only", "tune",
                    "--run-name", "test run"])
    assert "model_curves.json" in capsys.readouterr().err
    assert not (tmp_path / "pelosc_tune.png").exists()


def test_corner_missing_from_the_run_fails(tmp_path):
    run = tmp_path / "run"
    for corner in ("tt", "ff"):
        folder = bench_run(run, "startup", corner)
        startup_record(folder / "wave.txt", [(0.0, 200e-9), (300e-9, 420e-9)])
    with pytest.raises(MeasureError, match="no startup run at ss"):
        plots.collect([run], "startup", plots.startup_envelope, False)


def test_plot_needs_the_run_named(tmp_path):
    for corner in plots.CORNERS:
        bench_run(tmp_path / "run", "tune", corner)
    print("drawing without naming the run")
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path / "run"), "--out", str(tmp_path), "--only", "tune"])
    assert not (tmp_path / "pelosc_tune.png").exists()

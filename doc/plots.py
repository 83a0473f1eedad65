#!/usr/bin/env python3
"""Datasheet plots from signoff runs"""
import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red"}
CODES = 32
MODEL_FILE = "model_curves.json"
MODEL_KEYS = ("corner", "vctrl_v", "freq_hz_code31", "code", "freq_hz_vctrl_0p9")
FIGURE_SIZE = (6.4, 4.3)
DPI = 100
# longest time between cycle centres that the start-up line still joins
GAP = 5e-9

# The core's netlist that signoff puts in each run names its origin on this line.
EXTRACTED = re.compile(r"^\* pelosc_core, extracted by ", re.MULTILINE)
CORE = re.compile(r"^\.subckt\s+pelosc_core\s", re.MULTILINE | re.IGNORECASE)


def say(text):
    print(f"plots: {text}", flush=True)


def bench_folder(runs, bench, corner):
    """The run and the folder of a bench at one corner, found in exactly one of the runs."""
    found = [(run, run / "spec" / bench / corner) for run in runs
             if (run / "spec" / bench / corner).is_dir()]
    if not found:
        raise MeasureError(f"no {bench} run at {corner} in {', '.join(map(str, runs))}")
    if len(found) > 1:
        raise MeasureError(f"{bench} at {corner} is in more than one run: "
                           f"{', '.join(str(run) for run, _ in found)}")
    return found[0]


def core_source(folder):
    """Whether a bench ran the core's extraction or its schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"no {path}, so the core's netlist is unknown")
    text = path.read_text()
    core = CORE.search(text)
    if not core:
        raise MeasureError(f"{path} defines no pelosc_core")

    # ngspice keeps the first definition, so only a header before it counts
    if EXTRACTED.search(text, 0, core.start()):
        return "extracted core"
    return "schematic"


def numbers(path, data, key):
    values = data[key]
    if (not isinstance(values, list) or not values
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) for value in values)):
        raise MeasureError(f"{path}: {key} is not a list of finite numbers")
    return np.array(values, dtype=float)


def read_model(path, corner):
    """The model's two curves from its JSON file, checked against the corner asked for."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path} holds no JSON object")
    missing = [key for key in MODEL_KEYS if key not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if data["corner"] != corner:
        raise MeasureError(f"{path} is of corner {data['corner']!r}, expected {corner}")

    # pair each curve's abscissa with its frequencies
    curves = {}
    for abscissa, ordinate in (("vctrl_v", "freq_hz_code31"), ("code", "freq_hz_vctrl_0p9")):
        x, y = numbers(path, data, abscissa), numbers(path, data, ordinate)
        if len(x) != len(y):
            raise MeasureError(f"{path}: {len(x)} values of {abscissa} against {len(y)} of {ordinate}")
        if np.any(y <= 0):
            raise MeasureError(f"{path}: {ordinate} holds a frequency that is not positive")
        curves[abscissa] = (x, y)
    codes = curves["code"][0]
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError(f"{path}: code holds a value that is no trim code")
    return curves


def model_curves(runs, corner):
    """The model's curves at a corner; a missing file stops the plot rather than dropping the model."""
    found = [run / "spec" / "model" / corner / MODEL_FILE for run in runs
             if (run / "spec" / "model" / corner / MODEL_FILE).is_file()]
    if not found:
        raise MeasureError(f"the model's curves at {corner} are missing: no run holds "
                           f"spec/model/{corner}/{MODEL_FILE}, and a plot is never drawn "
                           "without the model")
    if len(found) > 1:
        raise MeasureError(f"{MODEL_FILE} at {corner} is in more than one run: "
                           f"{', '.join(map(str, found))}")
    return found[0].parents[3], read_model(found[0], corner)


def startup_envelope(folder):
    """Cycle amplitude of the first start and the restart, and their enable edges.

    The bench's later starts, short EN pulses for the clock qualification, are not drawn.
    """
    wave, centres, amplitudes = post.envelope(folder, ["en", "vdd"])
    rises, falls = post.enable_edges(wave)
    shown = centres < falls[1]
    centres, amplitudes = centres[shown], amplitudes[shown]
    if len(centres) < measure.MIN_CYCLES:
        raise MeasureError(f"only {len(centres)} cycles in the record")
    return centres, amplitudes, rises, falls


def collect(runs, bench, extract, with_model):
    """Data of one bench at every corner, with the model's curves where the plot needs them."""
    corners, used = {corner: {} for corner in CORNERS}, []

    # find every corner's model before the long waveform reads
    if with_model:
        for corner, entry in corners.items():
            run, entry["model"] = model_curves(runs, corner)
            used.append(run)

    for corner, entry in corners.items():
        run, folder = bench_folder(runs, bench, corner)
        entry["source"] = core_source(folder)
        say(f"{bench} at {corner} from {folder} ({entry['source']})")
        entry["data"] = extract(folder)
        used.append(run)
    return corners, list(dict.fromkeys(map(str, used)))


def pyplot():
    # matplotlib is needed only to draw, so the extraction tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(plt, figure, axes, run_name, path, columns=3):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(fontsize=7, ncol=columns)
    note = textwrap.fill("Run: " + run_name, 120)
    figure.text(0.01, 0.01, note, fontsize=6, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.04 + 0.02 * note.count("\n"), 1, 1))
    metadata = {"Software": None, "Source": "doc/plots.py", "Comment": "Run: " + run_name}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    say(f"wrote {path}, {path.stat().st_size / 1024:.0f} kB")


def draw_tune(corners, run_name, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, entry in corners.items():
        colour = COLOURS[corner]
        sweep, repeat = entry["data"][:-1], entry["data"][-1]

        # plateaus, the repeated point hollow
        axes.plot([v for v, _ in sweep], [1e-9 * f for _, f in sweep], "o", color=colour,
                  markersize=5, label=f"{corner}, {entry['source']}")
        axes.plot(repeat[0], 1e-9 * repeat[1], "o", color=colour, markersize=8,
                  markerfacecolor="none")

        # model
        vctrl, freq = entry["model"]["vctrl_v"]
        axes.plot(vctrl, 1e-9 * freq, "-", color=colour, linewidth=1.2, label=f"{corner}, model")
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("Frequency against Vctrl at code 31 (open: repeated 0.9 V plateau)",
                   fontsize=10)
    finish(plt, figure, axes, run_name, path)


def draw_trim(corners, run_name, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, entry in corners.items():
        colour, table = COLOURS[corner], entry["data"]
        codes = np.arange(CODES)

        # plateaus at 0.9 V and the two reach points
        axes.plot(codes, [1e-9 * table[(code, 0.9)] for code in codes], "o", color=colour,
                  markersize=3.5, label=f"{corner}, {entry['source']}")
        axes.plot([0, 31], [1e-9 * table[(0, 0.3)], 1e-9 * table[(31, 1.5)]], "^",
                  color=colour, markersize=6, markerfacecolor="none")

        # model
        code, freq = entry["model"]["code"]
        axes.plot(code, 1e-9 * freq, "-", color=colour, linewidth=1.2, label=f"{corner}, model")
    axes.axhline(1.0, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("Frequency against trim code at Vctrl 0.9 V\n"
                   "(open: code 0 at 0.3 V and code 31 at 1.5 V)", fontsize=10)
    finish(plt, figure, axes, run_name, path)


def draw_startup(corners, run_name, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, entry in corners.items():
        centres, amplitudes, rises, falls = entry["data"]

        # break the line where the tank has no cycles, with EN low
        gaps = np.nonzero(np.diff(centres) > GAP)[0] + 1
        times = np.insert(1e9 * centres, gaps, np.nan)
        values = np.insert(amplitudes, gaps, np.nan)
        axes.plot(times, values, "-", color=COLOURS[corner], linewidth=1,
                  label=f"{corner}, {entry['source']}")

    # enable edges of the first corner, which every corner shares
    _, _, rises, falls = next(iter(corners.values()))["data"]
    for number, edge in enumerate(rises):
        axes.axvline(1e9 * edge, color="tab:green", linestyle="--", linewidth=0.8,
                     label="EN rises" if number == 0 else None)
    for number, edge in enumerate(falls):
        axes.axvline(1e9 * edge, color="tab:purple", linestyle="--", linewidth=0.8,
                     label="EN falls" if number == 0 else None)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Differential amplitude per cycle (V)")
    axes.set_title("Start-up envelope at code 16, Vctrl 0.9 V", fontsize=10)
    finish(plt, figure, axes, run_name, path, columns=2)


PLOTS = {
    "tune": ("tune", post.tune_plateaus, True, draw_tune),
    "trim": ("trim", post.trim_table, True, draw_trim),
    "startup": ("startup", startup_envelope, False, draw_startup),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from signoff runs.")
    parser.add_argument("runs", nargs="+", type=Path,
                        help="folders of signoff runs, each holding spec/BENCH/CORNER")
    parser.add_argument("--run-name", required=True,
                        help="the run named by its commit, printed on each plot (not a folder)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    parser.add_argument("--only", choices=list(PLOTS), action="append", help="draw this plot alone")
    args = parser.parse_args(argv)
    for run in args.runs:
        if not run.is_dir():
            sys.exit(f"plots: no run folder {run}")

    # draw each plot whose data are whole, then fail if any was not
    failed = []
    for name in args.only or PLOTS:
        bench, extract, with_model, draw = PLOTS[name]
        try:
            corners, _ = collect(args.runs, bench, extract, with_model)
        except MeasureError as error:
            print(f"plots: {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        say(f"{name}: {args.run_name}")
        draw(corners, args.run_name, args.out / f"pelosc_{name}.png")
    if failed:
        sys.exit(f"plots: not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main()

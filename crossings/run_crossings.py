#!/usr/bin/env python3
"""Crossing runs of the pelosc benches"""
import argparse
import datetime
import json
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOST_JOBS = 8
PASSIVES = ("res", "cap")


class RunError(Exception):
    pass


def corners_of(config):
    """Corners of a configuration, by name, with their process, supply, temperature and passives."""
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    corners = {}
    for corner in settings.get("corner", []):
        corners[corner["name"]] = {
            "process": corner["process"],
            "vdd": corner["vdd"],
            "temp": corner["temp"],
            **{part: corner.get(part, "typical") for part in PASSIVES},
        }
    if not corners:
        raise RunError(f"{config} defines no corner")
    return corners


def post_figures(path):
    """Every figure that a bench's post printed, as name = value lines of its log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"no post log: {error}") from None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise RunError(f"{path}: {name} = {value} is not a number") from None
    if not figures:
        raise RunError(f"{path} holds no figure")
    return figures


def parse_summary(text, bench, corner, post_log=None):
    """Figures, or the fault, that `signoff sim` printed for one bench at one corner.

    Returns (figures, fault). A figure that signoff printed as none is kept as None. Where
    signoff shortens a long line ("and 4 more"), the figures come from the post's own log,
    which must hold every figure shown, with the same value.
    """
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise RunError(f"{len(lines)} result lines for {bench} at {corner}, expected one")
    body = lines[0][len(prefix):].strip()
    shortened = re.fullmatch(r"(.*) and (\d+) more", body)
    if shortened:
        shown, _ = parse_summary(f"{prefix}{shortened[1]}\n", bench, corner)
        if not shown:
            return {}, body
        if post_log is None:
            raise RunError(f"{bench} at {corner}: a shortened line and no post log to read")
        figures = post_figures(post_log)
        if len(figures) != len(shown) + int(shortened[2]):
            raise RunError(f"{post_log}: {len(figures)} figures, against {len(shown)} shown "
                           f"and {shortened[2]} more")
        for name, value in shown.items():
            if name not in figures or (value is not None
                                       and abs(figures[name] - value) > 1e-4 * abs(value)):
                raise RunError(f"{post_log}: {name} differs from the printed {value}")
        return figures, None
    pairs = [part.split("=", 1) for part in body.split(", ")]
    names_ok = all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs)
    if not names_ok:
        return {}, body
    figures = {}
    for name, value in pairs:
        if value == "none":
            figures[name] = None
            continue
        try:
            figures[name] = float(value)
        except ValueError:
            return {}, body
    return figures, None


def commit_of():
    """Commit of the worktree, marked dirty where tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return head + "-dirty" * bool(changed)


def run_one(config, bench, corner, settings, out, commit, lock):
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    with lock:
        print(f"{bench} {corner}: started", flush=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()

    # wait4 gives the CPU time of signoff and the ngspice runs it reaped, alone of the other job
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - clock
    cpu = usage.ru_utime + usage.ru_stime

    # classify the run
    try:
        post_log = folder / "spec" / bench / corner / "post.log"
        figures, fault = parse_summary(output, bench, corner, post_log)
        outcome = "voided" if fault else "done"
    except RunError as error:
        figures, fault, outcome = {}, f"{error}; exit {process.returncode}", "failed"
    if outcome == "done" and process.returncode != 0:
        outcome, fault = "failed", f"signoff exited with {process.returncode}"

    record = {
        "bench": bench,
        "crossing": corner,
        "corner": settings,
        "date": started.strftime("%Y-%m-%d %H:%M UTC"),
        "commit": commit,
        "cpu_s": round(cpu, 1),
        "wall_s": round(wall, 1),
        "status": outcome,
        "figures": figures,
        "fault": fault,
        "exit": process.returncode,
        "command": command,
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(record, indent=2) + "\n")
    (folder / "signoff.log").write_text(output)

    # print the result as it comes
    with lock:
        if outcome == "done":
            shown = ", ".join(f"{name}={value:.5g}" if value is not None else f"{name}=none"
                              for name, value in figures.items())
            print(f"{bench} {corner}: {shown} (CPU {cpu:.0f} s)", flush=True)
        else:
            print(f"{bench} {corner}: {outcome.upper()}: {fault} (CPU {cpu:.0f} s)", flush=True)
            print("\n".join("    " + line for line in output.strip().splitlines()[-5:]), flush=True)
    return record


def main(argv):
    parser = argparse.ArgumentParser(description="Run benches once at each crossing.")
    parser.add_argument("config", type=Path)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", help="corner names with commas between them (default: all)")
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        sys.exit(f"--jobs must lie between 1 and {MOST_JOBS}")

    corners = corners_of(ROOT / args.config)
    chosen = args.corners.split(",") if args.corners else list(corners)
    if unknown := [name for name in chosen if name not in corners]:
        sys.exit(f"no corner {', '.join(unknown)} in {args.config}")
    out = (ROOT / args.out).resolve()
    commit = commit_of()
    print(f"{len(args.benches) * len(chosen)} runs at commit {commit}, {args.jobs} at a time", flush=True)

    # run every bench at every crossing
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, args.config, bench, corner, corners[corner], out, commit, lock)
                   for bench in args.benches for corner in chosen]
        records = [future.result() for future in futures]

    # sum up
    bad = [record for record in records if record["status"] != "done"]
    cpu = sum(record["cpu_s"] for record in records)
    print(f"{len(records) - len(bad)} of {len(records)} runs gave figures, {cpu / 60:.1f} CPU minutes",
          flush=True)
    for record in bad:
        print(f"  {record['status']}: {record['bench']} {record['crossing']}", flush=True)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

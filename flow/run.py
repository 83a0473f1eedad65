#!/usr/bin/env python3
# Frequency meter place and route

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_LOG = WORK / "flow.log"
STA_DIR = WORK / "sta"
RESULTS = WORK / "results" / "sky130hd" / "freq_meter" / "base"
LOGS = WORK / "logs" / "sky130hd" / "freq_meter" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "freq_meter" / "base"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
NUM_CORES = 2

# Clock groups and crossings that every corner must report
GROUPS = ["tck", "clk_div", "all"]
CROSSING_ENDPOINTS = {("clk_div", "tck"): 12, ("tck", "clk_div"): 1}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", flush=True)


def flow_make(*targets):
    return [
        "make",
        "-f",
        str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
        *targets,
    ]


def run(command, log_path, env=None):
    with open(log_path, "a") as log:
        status = subprocess.run(
            command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT
        ).returncode
    if status != 0:
        lines = log_path.read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
    return status


def liberty(corner):
    name = f"{corner.upper()}_LIB_FILES"
    output = subprocess.run(
        flow_make(f"print-{name}"), cwd=ROOT, capture_output=True, text=True
    ).stdout
    match = re.search(rf"^{name}: (.*)$", output, re.MULTILINE)
    files = match.group(1).split() if match else []
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} names no single Liberty file")
    return files[0]


def read_metric(path, name):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path.name} could not be read: {error}")
    value = metrics.get(name) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name} has no {name}")
    return value


def route_violations(metrics_path, report_path):
    count = read_metric(metrics_path, "detailedroute__route__drc_errors")

    # Cross-check the count against the router's own report
    if not report_path.is_file():
        raise FlowError(f"the routing DRC report {report_path.name} is missing")
    listed = report_path.read_text().count("violation type:")
    if listed != count:
        raise FlowError(
            f"the router counted {count} violations but {report_path.name} lists {listed}"
        )
    return int(count)


def slack(text, corner):
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"the {corner} result holds a slack of {text} ns")
    return value


def read_timing(path, corner):
    if not path.is_file():
        raise FlowError(f"the {corner} timing result is missing")

    # Collect the worst slack of each group and crossing
    checks = {"setup": {}, "hold": {}}
    crossings = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if re.fullmatch(rf"(setup|hold) \S+ {NUMBER}", line):
            table, key, value = checks[words[0]], words[1], slack(words[2], corner)
        elif re.fullmatch(rf"crossing \S+ \S+ \d+ {NUMBER}", line):
            table, key = crossings, (words[1], words[2])
            value = (int(words[3]), slack(words[4], corner))
        else:
            raise FlowError(f"unparsed line in the {corner} result: {line!r}")
        if key in table:
            raise FlowError(f"the {corner} result repeats {' '.join(words[:-1])}")
        table[key] = value

    # Check that every group and crossing was timed
    for check, groups in checks.items():
        missing = [group for group in GROUPS if group not in groups]
        if missing:
            raise FlowError(f"the {corner} result has no {check} slack for {', '.join(missing)}")
    for launch, capture in crossings:
        if (launch, capture) not in CROSSING_ENDPOINTS:
            raise FlowError(f"the {corner} result has an unknown crossing {launch} to {capture}")
    for (launch, capture), expected in CROSSING_ENDPOINTS.items():
        if (launch, capture) not in crossings:
            raise FlowError(f"the {corner} result has no crossing from {launch} to {capture}")
        endpoints = crossings[launch, capture][0]
        if endpoints != expected:
            raise FlowError(
                f"the {corner} crossing from {launch} to {capture} has {endpoints} "
                f"endpoints, expected {expected}"
            )

    return {
        "setup_slack_ns": min(checks["setup"].values()),
        "hold_slack_ns": min(checks["hold"].values()),
        "crossing_slack_ns": min(value for _, value in crossings.values()),
    }


def worst(results):
    return {name: min(result[name] for result in results) for name in results[0]}


def time_corner(corner):
    log_path = STA_DIR / f"{corner}.log"
    result_path = STA_DIR / f"{corner}.txt"
    env = dict(
        os.environ,
        STA_CORNER=corner,
        STA_DATABASE=str(RESULTS / "6_final.odb"),
        STA_LIBERTY=liberty(corner),
        STA_SDC=str(FLOW_DIR / "constraint.sdc"),
        STA_SPEF=str(RESULTS / "6_final.spef"),
        STA_RESULT=str(result_path),
    )
    command = [
        "openroad", "-no_init", "-no_splash", "-threads", "1",
        "-exit", str(FLOW_DIR / "sta.tcl"),
    ]

    progress(f"timing the routed design at the {corner} corner")
    status = run(command, log_path, env)
    for line in log_path.read_text(errors="replace").splitlines():
        if line.startswith("sta: "):
            progress(line[5:])
    if status != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
    return read_timing(result_path, corner)


def main():
    os.environ["TMPDIR"] = "/tmp"
    try:
        if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
            raise FlowError("FLOW_HOME and PDK_ROOT must both be set")

        # Start from an empty work area so that no stale result is read
        shutil.rmtree(WORK, ignore_errors=True)
        STA_DIR.mkdir(parents=True)

        # Run the stages one at a time
        for stage in STAGES:
            progress(f"running {stage}")
            if run(flow_make(stage), FLOW_LOG) != 0:
                raise FlowError(f"the {stage} stage failed, see {FLOW_LOG}")

        violations = route_violations(LOGS / "5_2_route.json", REPORTS / "5_route_drc.rpt")
        progress(f"{violations} routing violations after detailed routing")
        figures = worst([time_corner(corner) for corner in CORNERS])
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

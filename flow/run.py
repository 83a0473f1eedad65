#!/usr/bin/env python3
# Frequency meter place and route

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
WORK = ROOT / "build" / "flow"
FLOW_LOG = WORK / "flow.log"
STA_DIR = WORK / "sta"

PLATFORM = "sky130hd"
DESIGN = "freq_meter"
RESULTS = WORK / "results" / PLATFORM / DESIGN / "base"
LOGS = WORK / "logs" / PLATFORM / DESIGN / "base"
REPORTS = WORK / "reports" / PLATFORM / DESIGN / "base"

STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
NUM_CORES = 2
STAGE_TIMEOUT = 600
STA_TIMEOUT = 120

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", flush=True)


def run(command, log_path, timeout, env=None):
    with open(log_path, "a") as log:
        process = subprocess.Popen(
            command,
            cwd=ROOT,
            env=env,
            stdout=log,
            stderr=subprocess.STDOUT,
            start_new_session=True,
        )
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}")
        except BaseException:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def flow_make(flow_home, *targets):
    return [
        "make",
        "-f",
        str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={NUM_CORES}",
        *targets,
    ]


# Read a variable as the flow resolves it from the configuration
def flow_variable(flow_home, name):
    output = subprocess.run(
        flow_make(flow_home, f"print-{name}"),
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    match = re.search(rf"^{name}: (.*)$", output.stdout, re.MULTILINE)
    if output.returncode != 0 or not match or not match.group(1).strip():
        raise FlowError(f"{name} is not set in {CONFIG.relative_to(ROOT)}")
    return match.group(1).split()


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"the metrics file {path} is missing")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise FlowError(f"{path} could not be parsed: {error}")


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name} has no {name}")
    return value


def check_environment():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no flow Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return flow_home


def run_flow(flow_home):
    # Start from an empty work area so that no stale result is reported
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Run the stages one at a time to report progress
    for stage in STAGES:
        progress(f"running {stage}")
        start = time.monotonic()
        status = run(flow_make(flow_home, stage), FLOW_LOG, STAGE_TIMEOUT)
        if status != 0:
            print(tail(FLOW_LOG), file=sys.stderr)
            raise FlowError(f"the {stage} stage failed, see {FLOW_LOG}")
        progress(f"{stage} finished in {time.monotonic() - start:.0f} s")


def route_violations():
    metrics_path = LOGS / "5_2_route.json"
    metrics = read_metrics(metrics_path)
    count = metric(metrics, "detailedroute__route__drc_errors", metrics_path)

    # Cross-check the count against the violation report of the router
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"the routing DRC report {report} is missing")
    listed = sum(
        1 for line in report.read_text().splitlines() if "violation type:" in line
    )
    if listed != count:
        raise FlowError(
            f"the router reported {count} violations but {report.name} lists {listed}"
        )
    return int(count)


def report_size():
    metrics_path = LOGS / "6_report.json"
    metrics = read_metrics(metrics_path)
    instances = metric(metrics, "finish__design__instance__count__stdcell", metrics_path)
    taps = metric(metrics, "finish__design__instance__count__class:tap_cell", metrics_path)
    core = metric(metrics, "finish__design__core__area", metrics_path)
    die = metric(metrics, "finish__design__die__area", metrics_path)
    utilization = metric(metrics, "finish__design__instance__utilization", metrics_path)
    progress(
        f"{instances - taps} cells and {taps} tap cells, "
        f"core area {core:.1f} um^2, die area {die:.1f} um^2, "
        f"utilization {100 * utilization:.1f} %"
    )


def run_sta(flow_home):
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the final result {name} is missing")

    corners = flow_variable(flow_home, "CORNERS")
    if corners != CORNERS:
        raise FlowError(f"CORNERS is {' '.join(corners)}, expected {' '.join(CORNERS)}")

    # Time each corner in its own OpenROAD run
    STA_DIR.mkdir(exist_ok=True)
    slacks = {"setup": [], "hold": []}
    for corner in CORNERS:
        libraries = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"the {corner} Liberty file is missing")
        log_path = STA_DIR / f"{corner}.log"
        result_path = STA_DIR / f"{corner}.txt"
        log_path.unlink(missing_ok=True)
        result_path.unlink(missing_ok=True)

        progress(f"timing the routed design at the {corner} corner")
        env = dict(
            os.environ,
            STA_CORNER=corner,
            STA_DATABASE=str(RESULTS / "6_final.odb"),
            STA_LIBERTY=libraries[0],
            STA_SDC=str(FLOW_DIR / "constraint.sdc"),
            STA_SPEF=str(RESULTS / "6_final.spef"),
            STA_RESULT=str(result_path),
        )
        command = [
            "openroad", "-no_init", "-no_splash", "-threads", "1",
            "-exit", str(FLOW_DIR / "sta.tcl"),
        ]
        status = run(command, log_path, STA_TIMEOUT, env)
        for line in log_path.read_text(errors="replace").splitlines():
            if line.startswith("sta: "):
                progress(line[5:])
        if status != 0:
            print(tail(log_path), file=sys.stderr)
            raise FlowError(f"timing at the {corner} corner failed, see {log_path}")
        if not result_path.is_file():
            raise FlowError(f"the {corner} timing result is missing")

        # Collect the slacks of every clock and the overall worst
        groups = {"setup": set(), "hold": set()}
        for line in result_path.read_text().splitlines():
            match = re.fullmatch(rf"(setup|hold) (\S+) ({NUMBER})", line.strip())
            if not match:
                raise FlowError(f"unparsed line in {result_path.name}: {line!r}")
            check, group, value = match.group(1), match.group(2), float(match.group(3))
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FlowError(f"the {corner} {check} slack of {group} is {value}")
            slacks[check].append(value)
            groups[check].add(group)
        for check in groups:
            missing = {"tck", "clk_div", "all"} - groups[check]
            if missing:
                raise FlowError(
                    f"the {corner} result has no {check} slack for {', '.join(sorted(missing))}"
                )
    return min(slacks["setup"]), min(slacks["hold"])


def main():
    os.environ["TMPDIR"] = "/tmp"
    start = time.monotonic()
    try:
        flow_home = check_environment()
        run_flow(flow_home)
        violations = route_violations()
        progress(f"{violations} routing violations after detailed routing")
        report_size()
        setup, hold = run_sta(flow_home)
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    progress(f"finished in {time.monotonic() - start:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

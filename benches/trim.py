#!/usr/bin/env python3
"""pelosc trim bench"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_trim  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open|"
                    r"^Too (few|many) parameters for subcircuit", re.M)


def note(text):
    print(f"trim: {text}", flush=True)


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; run the bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"no file {path}")
    return folder, header, netlist


def run(folder, half, includes):
    """Write one half's deck into its own folder and simulate it."""
    work = folder / half
    work.mkdir(parents=True, exist_ok=True)
    text, stop = make_trim.deck(half, includes, f'"{ROOT}/benches/fixture.spice"')
    (work / "run.sp").write_text(text)
    note(f"{half} codes: {stop * 1e9:.0f} ns in {work}")

    # one thread each, as every signoff run
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log,
                              stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = ERRORS.search((work / "run.log").read_text(errors="replace"))
    if done.returncode != 0 or found:
        cause = found[0].strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{half} deck failed ({cause}); see {work / 'run.log'}")
    note(f"{half} codes done")


def main():
    try:
        folder, header, netlist = environment()

        # keep the cells beside the decks, as a plain bench's run does
        cells = folder / "cells.spice"
        if cells.resolve() != netlist.resolve():
            shutil.copyfile(netlist, cells)
        includes = [f'.include "{header}"', f'.include "{cells}"',
                    f'.include "{ROOT}/circuits/pelosc.spice"',
                    f'.include "{ROOT}/benches/lengths.spice"']

        # both decks at once, each under 10 minutes
        jobs = int(os.environ.get("TRIM_JOBS", "2"))
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for done in [pool.submit(run, folder, half, includes) for half in make_trim.HALVES]:
                done.result()
        post.trim(folder)
    except (MeasureError, make_trim.LengthError, OSError) as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main()

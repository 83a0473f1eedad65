"""Time steps of the generated decks, from benches/step.spice"""
import os
from pathlib import Path

import lengths
from lengths import LengthError

STEP = Path(__file__).resolve().parent / "step.spice"


def read(name="max_step", path=STEP):
    """A step of the step include in seconds, or the value that a run sets for it."""
    # signoff sim --at max_step=10p reaches a command bench through its environment
    told = os.environ.get(f"SIGNOFF_{name.upper()}")
    if told:
        return lengths.number(told)
    values = lengths.read(path)
    if name not in values:
        raise LengthError(f"{name} is not in {path}")
    return values[name]


def spice(seconds):
    """A step written for a .tran line, in picoseconds."""
    if not 0 < seconds < 1e-6:
        raise LengthError(f"a time step of {seconds:g} s")
    return f"{seconds * 1e12:.6g}p"

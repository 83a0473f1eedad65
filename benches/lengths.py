"""Bench lengths from benches/lengths.spice"""
import re
from pathlib import Path

LENGTHS = Path(__file__).resolve().parent / "lengths.spice"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class LengthError(Exception):
    """A bench length that is missing or cannot be read."""


def number(text):
    """A SPICE number such as 72n or 2u, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise LengthError(f"cannot read {text!r} as a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read(path=LENGTHS):
    """The plain .param lines of the lengths file, by name, in seconds."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            values[match[1].lower()] = number(match[2])
    return values


def get(values, name):
    """One length by name, or an error that names it."""
    if name not in values:
        raise LengthError(f"{name} is not in the lengths file")
    return values[name]


def kick_delays(values):
    """Delays of the start-up imbalance after a first and a restarting enable edge."""
    return get(values, "kick_delay"), get(values, "restart_kick_delay")

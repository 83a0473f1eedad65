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


# supplies that tell the corners apart, as in the bench fixture
SUPPLY_SS = 1.71
SUPPLY_FF = 1.89
SUPPLY_RANGE = (1.5, 2.1)


def corner_of(vdd):
    """The corner whose imbalance delays a run at this supply takes."""
    if not SUPPLY_RANGE[0] < vdd < SUPPLY_RANGE[1]:
        raise LengthError(f"a supply of {vdd:g} V belongs to no corner")
    return "ss" if vdd < SUPPLY_SS else "ff" if vdd > SUPPLY_FF else "tt"


def kick_delays(values, vdd):
    """Delays of the start-up imbalance after a first and a restarting enable edge."""
    corner = corner_of(vdd)
    return get(values, f"kick_delay_{corner}"), get(values, f"restart_kick_delay_{corner}")

"""Waveform measures for the pelosc benches"""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A record that cannot give the figure asked of it."""


# settledness and search limits
SETTLE_TOLERANCE = 0.003
BAND = 0.10
LOOP_BAND = 0.003
MIN_CYCLES = 50
STEP_TOLERANCE = 0.20
# least swing below zero between two cycles of the tank, far above its noise
HYSTERESIS = 1e-3


def load(path, columns, min_rows=10):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    # parse every line, refusing a garbled one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path} holds only {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, names.index(name)] for name in columns}


def crossings(time, signal, level=0.0, rising=True):
    """Times at which the signal crosses a level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(time, start, stop):
    """Boolean mask of the samples in [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the record")
    return (time >= start) & (time <= stop)


def frequency(time, signal, start, stop, level=0.0, min_cycles=MIN_CYCLES):
    """Mean frequency from the rising crossings inside a window."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) - 1 < min_cycles:
        raise MeasureError(f"{max(len(edges) - 1, 0)} cycles between {start:g} and {stop:g}, "
                           f"at least {min_cycles} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def last_edges(time, signal, start, stop, cycles=MIN_CYCLES, level=0.0):
    """Rising crossings that bound the last whole cycles before stop, all after start."""
    edges = crossings(time, signal, level)
    edges = edges[edges <= stop]
    if len(edges) < cycles + 1 or edges[-cycles - 1] < start:
        raise MeasureError(f"fewer than {cycles} cycles between {start:g} and {stop:g}")
    return edges[-cycles - 1:]


def cycle_amplitudes(time, differential, hysteresis=HYSTERESIS):
    """Half the peak-to-peak of each whole cycle, at the cycle's centre time.

    A rising zero crossing starts a cycle only once the signal has been below -hysteresis
    since the last one, so the tank's noise before start-up makes no cycles.
    """
    candidates = crossings(time, differential)
    indices = np.searchsorted(time, candidates)
    # index of the last sample below -hysteresis, at or before each sample
    below = np.where(differential < -hysteresis, np.arange(len(time)), -1)
    last_below = np.maximum.accumulate(below)
    edges, previous = [], 0
    for edge, index in zip(candidates, indices):
        if index > previous and last_below[index - 1] >= previous:
            edges.append(edge)
            previous = index
    centres, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        if inside.sum() < 4:
            raise MeasureError("too few samples in a cycle; lower the time step")
        cycle = differential[inside]
        centres.append(0.5 * (first + last))
        amplitudes.append(0.5 * (cycle.max() - cycle.min()))
    return np.array(centres), np.array(amplitudes)


def mean_in(times, values, start, stop, min_count=1):
    """Mean of the values whose times lie in [start, stop]."""
    inside = (times >= start) & (times <= stop)
    if inside.sum() < min_count:
        raise MeasureError(f"{int(inside.sum())} values between {start:g} and {stop:g}, "
                           f"at least {min_count} needed")
    return float(values[inside].mean())


def settled(first, second, tolerance=SETTLE_TOLERANCE):
    """Relative difference of two consecutive windows, or an error if above tolerance."""
    if first == 0:
        raise MeasureError("a settled window of zero")
    change = abs(second - first) / abs(first)
    if change > tolerance:
        raise MeasureError(f"not settled: windows differ by {100 * change:.3f}%, "
                           f"limit {100 * tolerance:.3g}%")
    return change


def settled_mean(times, values, stop, length, tolerance=SETTLE_TOLERANCE):
    """Mean over the last window before stop, once it agrees with the window before."""
    earlier = mean_in(times, values, stop - 2 * length, stop - length, min_count=3)
    later = mean_in(times, values, stop - length, stop, min_count=3)
    settled(earlier, later, tolerance)
    return later


def duty_cycle(time, signal, level, start, stop, min_cycles=MIN_CYCLES):
    """Mean share of each whole period spent above the level, in percent."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) - 1 < min_cycles:
        raise MeasureError(f"{max(len(rises) - 1, 0)} clock cycles in the window, "
                           f"at least {min_cycles} needed")
    shares = []
    for first, last in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < last)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the cycle at {first:g}")
        shares.append((fall[0] - first) / (last - first))
    return 100.0 * float(np.mean(shares))


def common_mode_dip(time, positive, negative, start, stop):
    """Mean common mode less its mean at each line's minimum, in volts."""
    inside = window(time, start, stop)
    t, p, n = time[inside], positive[inside], negative[inside]
    common = 0.5 * (p + n)
    differential = p - n

    # take each line's minimum between zero crossings
    edges = np.sort(np.concatenate([crossings(t, differential, rising=True),
                                    crossings(t, differential, rising=False)]))
    if len(edges) < 4:
        raise MeasureError("too few half cycles for the common-mode dip")
    at_minima = []
    for first, last in zip(edges[:-1], edges[1:]):
        half = (t > first) & (t < last)
        if half.sum() < 2:
            raise MeasureError("too few samples in a half cycle; lower the time step")
        k = np.argmax(np.abs(differential[half]))
        at_minima.append(common[half][k])
    mean_common = np.trapezoid(common, t) / (t[-1] - t[0])
    return float(mean_common - np.mean(at_minima))


def check_step(before, after, expected):
    """Measured step between two settled levels, refused unless near the expected one."""
    step = after - before
    if expected == 0 or abs(step - expected) > STEP_TOLERANCE * abs(expected):
        raise MeasureError(f"measured step {step:.4g} against expected {expected:.4g}")
    return step


def step_overshoot(times, envelope, step_time, before, after, expected):
    """Overshoot of an envelope step as 100*max(0, excursion past final)/step.

    before and after are the settled levels on each side; the run is void unless
    the measured step lies within STEP_TOLERANCE of the expected one.
    """
    step = check_step(before, after, expected)
    later = envelope[times > step_time]
    if len(later) == 0:
        raise MeasureError("no envelope after the step")
    if step > 0:
        excursion = later.max() - after
    else:
        excursion = after - later.min()
    return 100.0 * max(0.0, excursion) / abs(step)


def start_time(times, envelope, final, edge, band=BAND):
    """Time from the edge to the last exit from outside the band around final."""
    if final <= 0:
        raise MeasureError("a final amplitude of zero")
    outside = np.abs(envelope - final) > band * final
    after = times >= edge
    if not np.any(after & ~outside):
        raise MeasureError("the amplitude never enters the band")
    index = np.nonzero(after & outside)[0]
    if len(index) == 0:
        return 0.0
    last = index[-1]
    if last + 1 >= len(times):
        raise MeasureError("the amplitude leaves the band at the end of the record")
    return float(times[last + 1] - edge)


def recovery_time(times, envelope, step_time, before, after, expected, band=LOOP_BAND):
    """Time from a step to the last exit from the band around the level after it."""
    check_step(before, after, expected)
    later = times > step_time
    return start_time(times[later], envelope[later], after, step_time, band)


def smooth(time, values, span):
    """Moving average over span, at the record's own time points."""
    grid = np.arange(time[0], time[-1], span / 20)
    if len(grid) < 40:
        raise MeasureError("a record too short to smooth")
    resampled = np.interp(grid, time, values)
    kernel = np.ones(20) / 20
    averaged = np.convolve(resampled, kernel, mode="same")
    return np.interp(time, grid, averaged)


def plateaus(time, level, resolution, min_length):
    """Spans of time over which a stepped input holds one value, as (start, stop, value)."""
    rounded = np.round(level / resolution) * resolution
    change = np.nonzero(np.diff(rounded) != 0)[0]
    starts = np.concatenate([[0], change + 1])
    stops = np.concatenate([change, [len(time) - 1]])
    spans = []
    for first, last in zip(starts, stops):
        if time[last] - time[first] >= min_length:
            spans.append((float(time[first]), float(time[last]), float(rounded[first])))
    return spans


def serial_word(time, clock, ready, data, vdd, bits=12):
    """Word shifted out MSB first, sampled at each falling clock edge while ready is high."""
    falls = crossings(time, clock, vdd / 2, rising=False)
    word, count = 0, 0
    for edge in falls:
        if np.interp(edge, time, ready) > vdd / 2:
            word = (word << 1) | int(np.interp(edge, time, data) > vdd / 2)
            count += 1
    if count != bits:
        raise MeasureError(f"{count} bits read while ready was high, expected {bits}")
    return word


def percent(value, reference):
    """Relative error in percent."""
    if reference == 0 or not math.isfinite(reference):
        raise MeasureError("a reference of zero")
    return 100.0 * (value / reference - 1.0)


def pulses(time, signal, level):
    """Whole high and low pulses between crossings of a level, as (start, width, high)."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    edges = sorted([(t, True) for t in rises] + [(t, False) for t in falls])
    return [(first, last - first, high)
            for (first, high), (last, _) in zip(edges[:-1], edges[1:])]


def short_pulses(time, signal, level, shortest):
    """Number of whole pulses, high or low, narrower than shortest."""
    return sum(1 for _, width, _ in pulses(time, signal, level) if width < shortest)


def pulses_within(time, signal, level, start, stop):
    """Whole pulses that begin at or after start and end at or before stop."""
    if stop <= start:
        raise MeasureError(f"empty span {start:g} to {stop:g}")
    return [(first, width, high) for first, width, high in pulses(time, signal, level)
            if first >= start and first + width <= stop]


def longest_stay(time, signal, low, high):
    """Longest time spent strictly between two levels, to the end of the record."""
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} is empty")
    events = np.sort(np.concatenate([crossings(time, signal, level, rising)
                                     for level in (low, high) for rising in (True, False)]))
    bounds = np.concatenate([[time[0]], events, [time[-1]]])

    # judge each span between crossings at its middle, where the signal lies on one side of both
    middles = np.interp(0.5 * (bounds[:-1] + bounds[1:]), time, signal)
    spans = np.diff(bounds)[(middles > low) & (middles < high)]
    return float(spans.max()) if len(spans) else 0.0


def edge_time(time, signal, low, high, start, stop, min_edges=MIN_CYCLES // 5):
    """Slower of the mean rising and mean falling transition between two levels."""
    times = []
    for rising in (True, False):
        begin = crossings(time, signal, low if rising else high, rising)
        end = crossings(time, signal, high if rising else low, rising)
        end = end[(end >= start) & (end <= stop)]
        spans = []
        for last in end:
            earlier = begin[begin < last]
            if len(earlier):
                spans.append(last - earlier[-1])
        if len(spans) < min_edges:
            raise MeasureError(f"{len(spans)} {'rising' if rising else 'falling'} edges "
                               f"between {start:g} and {stop:g}, at least {min_edges} needed")
        times.append(float(np.mean(spans)))
    return max(times)


def edge_delays(time, source, output, level, start, stop, min_edges=MIN_CYCLES // 5):
    """Mean delay from each source crossing to the next output crossing, rising and falling."""
    delays = []
    for rising in (True, False):
        causes = crossings(time, source, level, rising)
        causes = causes[(causes >= start) & (causes <= stop)]
        effects = crossings(time, output, level, rising)
        spans = []
        for cause, following in zip(causes, np.append(causes[1:], np.inf)):
            later = effects[effects >= cause]
            if len(later) == 0 or later[0] >= following:
                raise MeasureError(f"no output edge after the source edge at {cause:g}")
            spans.append(later[0] - cause)
        if len(spans) < min_edges:
            raise MeasureError(f"{len(spans)} {'rising' if rising else 'falling'} source edges "
                               f"between {start:g} and {stop:g}, at least {min_edges} needed")
        delays.append(float(np.mean(spans)))
    return delays[0], delays[1]


def edges_between(time, signal, level, start, stop):
    """Number of crossings of a level, either way, inside [start, stop]."""
    found = np.concatenate([crossings(time, signal, level, True),
                            crossings(time, signal, level, False)])
    return int(((found >= start) & (found <= stop)).sum())

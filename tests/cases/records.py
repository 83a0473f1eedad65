"""Synthetic waveform records with known figures"""
import numpy as np

VDD = 1.8


def write(path, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, data, header=header, comments="", fmt="%.10e")


def uneven_time(stop, step, seed=1):
    """Time points with a jittered step, as a variable-step simulator gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.4, int(stop / step * 1.2))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.2 * step], stop)


def oscillator(stop=300e-9, freq=1.0e9, amplitude=0.6, growth_tau=None, duty=0.5,
               dip=0.004, vref=0.3, common=0.8, step=10e-12):
    """Tank lines, clock, VREF and VDD of a regulated oscillator.

    The differential peak amplitude is amplitude, or settles towards it with growth_tau.
    The common mode dips by dip at each differential peak.
    """
    time = uneven_time(stop, step)
    phase = 2 * np.pi * freq * time
    envelope = amplitude * np.ones_like(time)
    if growth_tau is not None:
        envelope = amplitude * (1 - 0.5 * np.exp(-time / growth_tau))
    differential = envelope * np.sin(phase)
    mode = common + dip * np.cos(2 * phase)
    cycle = (phase / (2 * np.pi)) % 1.0
    clock = np.where(cycle < duty, VDD, 0.0)
    return {"time": time, "tankp": mode + differential / 2, "tankn": mode - differential / 2,
            "clk": clock, "vref": vref * np.ones_like(time), "vdd": VDD * np.ones_like(time)}


def serial(value, bits=12, tck_period=20e-9, step=0.5e-9, lead=5):
    """TCK, READY and SO of a word shifted MSB first on rising TCK edges."""
    stop = (lead + bits + 5) * tck_period
    time = np.arange(0, stop, step)
    cycle = np.floor(time / tck_period).astype(int)
    tck = np.where((time / tck_period) % 1.0 < 0.5, VDD, 0.0)
    index = cycle - lead
    ready = np.where((index >= 0) & (index < bits), VDD, 0.0)
    so = np.zeros_like(time)
    for k in range(bits):
        bit = (value >> (bits - 1 - k)) & 1
        so[index == k] = VDD * bit
    return time, tck, ready, so


def staircase(levels, length, freq_of, stop=None, step=10e-12, amplitude=0.6, first=None):
    """Tank lines of an oscillator whose frequency follows a stepped input.

    levels are the plateau values, each held for length (the first for first when given);
    freq_of maps a level to a frequency. Returns the record and the step times.
    """
    lengths = [first or length] + [length] * (len(levels) - 1)
    edges = np.concatenate([[0.0], np.cumsum(lengths)])
    stop = stop or edges[-1]
    time = uneven_time(stop, step)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(levels) - 1)
    level = np.array(levels)[index]
    freq = np.array([freq_of(value) for value in levels])[index]
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(freq[1:] * np.diff(time))])
    differential = amplitude * np.sin(phase)
    return {"time": time, "tankp": 0.8 + differential / 2, "tankn": 0.8 - differential / 2,
            "level": level, "vdd": VDD * np.ones_like(time)}


TRIM_PLANS = {
    "high": [(0, 0.3)] + [(code, 0.9) for code in range(17)],
    "low": [(code, 0.9) for code in range(16, 32)] + [(31, 1.5)],
}
TRIM_PLAN = TRIM_PLANS["high"] + TRIM_PLANS["low"][1:]


def trim(folder, freq_of, plans=TRIM_PLANS, step=10e-12):
    """Trim bench records, one folder a deck: code 0 at 0.3 V and codes 0 to 16 at 0.9 V,
    then codes 16 to 31 at 0.9 V and code 31 at 1.5 V."""
    for half, plan in plans.items():
        wave = staircase(list(range(len(plan))), 72e-9, lambda k: freq_of(*plan[k]),
                         first=300e-9, step=step)
        index = wave.pop("level").astype(int)
        codes = np.array([plan[k][0] for k in index])
        for bit in range(5):
            wave[f"trim{bit}"] = VDD * ((codes >> bit) & 1)
        wave["vctrl"] = np.array([plan[k][1] for k in index])
        (folder / half).mkdir(parents=True, exist_ok=True)
        write(folder / half / "wave.txt", wave)


def pulse_train(time, pulses, edge=40e-12, vdd=VDD):
    """Clock of linear edges whose 10-to-90% time is edge, high over each (rise, fall) pair.

    Each pair's times are the 50% crossings.
    """
    ramp = edge / 0.8
    signal = np.zeros_like(time)
    for rise, fall in pulses:
        up = np.clip((time - rise) / ramp + 0.5, 0.0, 1.0)
        down = np.clip((time - fall) / ramp + 0.5, 0.0, 1.0)
        signal += up - down
    return vdd * np.clip(signal, 0.0, 1.0)


def qualified_clock(starts, stop, period=1e-9, duty=0.5, delay=40.5e-9, step=10e-12,
                    gate_rise=10e-12, gate_fall=10e-12, early=None, div8_delay=0.3e-9):
    """Converter output, gated CLK, CLK_OK, DIV8 and EN of a clean qualification record.

    starts holds (EN rise, EN fall) pairs; the last fall may be None. CLK passes whole
    converter pulses from delay after each EN rise to the one that starts a period after EN
    falls, late by gate_rise and gate_fall. DIV8 toggles div8_delay after every fourth CLK rise from
    the fourth on, and is pulled low as the gate closes. early is an (EN rise, EN fall) pair
    of a start that EN ends before the gate opens, whose converter runs with CLK held low.
    """
    time = np.arange(0.0, stop, step)
    conv_pulses, clk_pulses, ok_pulses, en_pulses, div8_pulses = [], [], [], [], []
    for rise, fall in starts:
        end = stop if fall is None else fall
        en_pulses.append((rise, end if fall is not None else stop + 1e-9))
        edges = np.arange(rise + 5e-9, end + 2 * period, period)
        conv_pulses += [(t, t + duty * period) for t in edges if t + duty * period < stop]
        first = edges[edges >= rise + delay][0]
        gated = [(t, t + duty * period) for t in edges
                 if first <= t < end + period and t + duty * period < stop]
        clk_pulses += gated
        ok_pulses.append((first, max(gated[-1][1], end) + 0.1e-9 if fall is not None else stop + 1e-9))
        toggles = [gated[k][0] + div8_delay for k in range(3, len(gated), 4)]
        if len(toggles) % 2:
            toggles.append(gated[-1][1] + 0.2e-9 if fall is not None else stop + 1e-9)
        div8_pulses += list(zip(toggles[0::2], toggles[1::2]))
    if early is not None:
        en_pulses.append(early)
        edges = np.arange(early[0] + 5e-9, early[1] + 2e-9, period)
        conv_pulses += [(t, t + duty * period) for t in edges if t + duty * period < stop]
    return {"time": time,
            "en": pulse_train(time, en_pulses, 100e-12),
            "vdd": VDD * np.ones_like(time),
            "conv": pulse_train(time, conv_pulses),
            "clk": pulse_train(time, [(r + gate_rise, f + gate_fall) for r, f in clk_pulses]),
            "clktree": pulse_train(time, [(r + 60e-12, f + 60e-12) for r, f in clk_pulses]),
            "div8": pulse_train(time, div8_pulses),
            "clk_ok": pulse_train(time, [(r + 80e-12, f) for r, f in ok_pulses], 100e-12)}

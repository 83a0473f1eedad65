#!/usr/bin/env python3
"""Figures of the pelosc benches from their waveform records"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lengths  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# window of a steady-state figure, in seconds
WINDOW = 60e-9
# Each of the osc bench's two windows holds 50 clock cycles down to 0.927 GHz, 2% below the
# lowest frequency that bench sees (0.945 GHz, replica_ratio fault at ss).
OSC_WINDOW = 55e-9
# shortest plateau of the tune and trim staircases, and the least settling
# time before its last 50 cycles
PLATEAU_WINDOW = 55e-9
PLATEAU_SETTLE = 5e-9
INPUT_SMOOTHING = 4e-9
# The staircases read frequency, so the frequency itself must be steady to well
# under a coarse step. The amplitude loop still rings after a trim step, which
# moves the frequency by far less than this.
FREQUENCY_TOLERANCE = 0.001
# supply current with EN low is averaged over this window before EN rises
OFF_WINDOW = 30e-9
# standby current is averaged over the last quarter of the standby run
STANDBY_SHARE = 0.25
# the 5% steps up and down, then the steps of -20% and +33% of VREF
AGC_PLATEAUS = 5
GATE_CYCLES = 16
# The start-up imbalance of 1 mV must find the tank still quiet and must then grow, or the
# start came from noise or the pair had no gain yet.
SEED_QUIET = 0.5e-3
SEED_GROWN = 0.5e-3
SEED_BEFORE = 4e-9
SEED_AFTER = (8e-9, 12e-9)
# The tail is released when its current first reaches half of its settled value. It carries
# about 1 mA, so a settled current under 1 uA means that it never conducted.
TAIL_SHARE = 0.5
TAIL_LEAST = 1e-6
TCK_DIVIDE = 8
# clock qualification: a runt is narrower than 40% of the period, and a clock
# edge spans 10% to 90% of VDD
RUNT_SHARE = 0.4
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
STEADY_WINDOW = 30e-9
STARTS = 3
# whole DIV8 cycles that set its own period in the longest start
DIV8_CYCLES = 4


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def differential(wave):
    return wave["tankp"] - wave["tankn"]


def osc(folder):
    wave = measure.load(folder / "wave.txt", ["time", "tankp", "tankn", "clk", "vref", "vdd"])
    time, stop = wave["time"], wave["time"][-1]

    # amplitude against twice VREF
    centres, amplitudes = measure.cycle_amplitudes(time, differential(wave))
    amplitude = measure.settled_mean(centres, amplitudes, stop, OSC_WINDOW)
    inside = measure.window(time, stop - OSC_WINDOW, stop)
    reference = 2.0 * float(wave["vref"][inside].mean())
    emit("amplitude_v", amplitude)
    emit("amp_error_pct", measure.percent(amplitude, reference))

    # duty cycle at the clock-tree input
    vdd = float(wave["vdd"][inside].mean())
    earlier = measure.duty_cycle(time, wave["clk"], vdd / 2, stop - 2 * OSC_WINDOW,
                                 stop - OSC_WINDOW)
    duty = measure.duty_cycle(time, wave["clk"], vdd / 2, stop - OSC_WINDOW, stop)
    measure.settled(earlier, duty)
    emit("duty_pct", duty)

    # common-mode dip and frequency
    dip = measure.common_mode_dip(time, wave["tankp"], wave["tankn"], stop - OSC_WINDOW, stop)
    emit("cm_dip_mv", 1e3 * dip)
    emit("f_ghz", 1e-9 * measure.frequency(time, differential(wave), stop - OSC_WINDOW, stop))


def staircase(folder, key_columns, key, cycles=measure.MIN_CYCLES, amplitude_settled=False):
    """Settled frequency of each plateau of a stepped input, from its last cycles."""
    wave = measure.load(folder / "wave.txt", ["time", "tankp", "tankn", "vdd"] + key_columns)
    time = wave["time"]
    vdd = float(wave["vdd"].mean())
    # average the tank's ripple on the stepped input before finding its plateaus
    values = measure.smooth(time, key(wave, vdd), INPUT_SMOOTHING)
    spans = measure.plateaus(time, values, 0.05, PLATEAU_WINDOW + 5e-9)
    if not spans:
        raise MeasureError("no plateau found")
    centres, amplitudes = measure.cycle_amplitudes(time, differential(wave))
    results = []
    for start, stop, value in spans:
        stop = min(stop, time[-1])

        # the last cycles of the plateau, each half against the other
        edges = measure.last_edges(time, differential(wave), start + PLATEAU_SETTLE, stop,
                                   cycles=cycles)
        half = cycles // 2
        freq = cycles / (edges[-1] - edges[0])
        freq_first = half / (edges[half] - edges[0])
        freq_last = half / (edges[-1] - edges[half])
        measure.settled(freq_first, freq_last, FREQUENCY_TOLERANCE)
        first = edges[0]
        amplitude_last = measure.mean_in(centres, amplitudes, edges[half], stop, 3)
        if amplitude_settled:
            measure.settled(measure.mean_in(centres, amplitudes, first, edges[half], 3),
                            amplitude_last)
        print(f"plateau {value:g}: {start * 1e9:.0f} to {stop * 1e9:.0f} ns, "
              f"{freq * 1e-9:.5f} GHz, amplitude {amplitude_last:.4f} V", flush=True)
        results.append((value, freq))
    return results


TUNE_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 0.9]


def tune_plateaus(folder):
    """Vctrl and frequency of each tune plateau, in the bench's order."""
    results = staircase(folder, ["vctrl"], lambda wave, vdd: wave["vctrl"])
    values = [round(value, 2) for value, _ in results]
    if values != TUNE_LEVELS:
        raise MeasureError(f"Vctrl plateaus {values}, expected {TUNE_LEVELS}")
    return [(value, freq) for value, (_, freq) in zip(values, results)]


def tune(folder):
    results = tune_plateaus(folder)
    sweep = [freq for _, freq in results[:7]]
    nominal = sweep[3]

    # span and monotonicity in the sense of the span
    span = sweep[0] - sweep[-1]
    sense = 1.0 if span >= 0 else -1.0
    steps = [sense * (low - high) for low, high in zip(sweep[:-1], sweep[1:])]
    emit("f0_ghz", nominal * 1e-9)
    emit("span_pct", 100.0 * abs(span) / nominal)
    emit("monotonic_pct", 100.0 * min(steps) / nominal)
    emit("resolution_pct", 100.0 * abs(results[7][1] - nominal) / nominal)


def span(folder):
    # two plateaus, each read over two settled 50-cycle windows
    results = staircase(folder, ["vctrl"], lambda wave, vdd: wave["vctrl"],
                        cycles=2 * measure.MIN_CYCLES, amplitude_settled=True)
    values = [round(value, 2) for value, _ in results]
    if values != [0.3, 1.5]:
        raise MeasureError(f"Vctrl plateaus {values}, expected [0.3, 1.5]")
    high, low = results[0][1], results[1][1]

    # span against the centre of the two ends
    centre = 0.5 * (high + low)
    emit("f_high_ghz", high * 1e-9)
    emit("f_low_ghz", low * 1e-9)
    emit("span_pct", 100.0 * abs(high - low) / centre)


# The trim bench runs two decks, each a folder of its own in the run, with the codes
# that each reads at 0.9 V and its reach point. Code 16 is in both.
TRIM_HALVES = {"high": (range(0, 17), (0, 0.3)), "low": (range(16, 32), (31, 1.5))}


def trim_half(folder, codes, reach):
    """Frequency of each plateau of one trim deck by (code, Vctrl), the first of a repeated pair."""
    bits = [f"trim{k}" for k in range(5)]

    def key(wave, vdd):
        # one plateau per code and Vctrl pair
        code = sum((wave[bit] > vdd / 2).astype(int) << k for k, bit in enumerate(bits))
        return code * 10.0 + np.round(wave["vctrl"], 1)

    results = staircase(folder, bits + ["vctrl"], key)
    table = {}
    for value, freq in results:
        code, vctrl = int(value // 10), round(value - 10 * (value // 10), 1)
        table.setdefault((code, vctrl), freq)
    missing = [code for code in codes if (code, 0.9) not in table]
    if missing or reach not in table:
        raise MeasureError(f"trim plateaus missing in {folder.name}: codes {missing} at 0.9 V, "
                           f"or the reach point {reach}")
    return table


def trim_halves(folder):
    """Tables of both trim decks, by deck."""
    return {half: trim_half(folder / half, codes, reach)
            for half, (codes, reach) in TRIM_HALVES.items()}


def trim_table(folder):
    """Frequency of every trim plateau by (code, Vctrl), code 16 from the first deck."""
    table = {}
    for half in trim_halves(folder).values():
        for point, freq in half.items():
            table.setdefault(point, freq)
    return table


def trim(folder):
    halves = trim_halves(folder)

    # largest step between adjacent codes at Vctrl 0.9 V, each inside one transient
    steps = []
    for half, (codes, _) in TRIM_HALVES.items():
        table = halves[half]
        steps += [(abs(table[(code + 1, 0.9)] - table[(code, 0.9)]) / table[(code, 0.9)], code)
                  for code in codes[:-1]]
    largest, code = max(steps)
    print(f"largest step between codes {code} and {code + 1}", flush=True)
    emit("step_pct", 100.0 * largest)
    emit("f_code16_ghz", halves["high"][(16, 0.9)] * 1e-9)
    emit("f_lowest_ghz", halves["low"][(31, 1.5)] * 1e-9)
    emit("f_highest_ghz", halves["high"][(0, 0.3)] * 1e-9)

    # code 16 read in both decks, as a check of their agreement
    repeat = halves["low"][(16, 0.9)] / halves["high"][(16, 0.9)] - 1.0
    emit("code16_repeat_pct", 100.0 * abs(repeat))


def envelope(folder, extra):
    wave = measure.load(folder / "wave.txt", ["time", "tankp", "tankn"] + extra)
    centres, amplitudes = measure.cycle_amplitudes(wave["time"], differential(wave))
    return wave, centres, amplitudes


def enable_edges(wave):
    """EN edges of the first start and the restart, checked as on, off, on and off again."""
    vdd = float(wave["vdd"][-1])
    rises = measure.crossings(wave["time"], wave["en"], vdd / 2, rising=True)
    falls = measure.crossings(wave["time"], wave["en"], vdd / 2, rising=False)
    if len(rises) < 2 or len(falls) < 2 or not rises[0] < falls[0] < rises[1] < falls[1]:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling enable edges, "
                           "expected a start and a restart, each ended by EN")
    return rises[:2], falls[:2]


def kick_delays():
    """Delays of the start-up imbalance after the first and the second enable edge."""
    try:
        return lengths.kick_delays(lengths.read())
    except (OSError, lengths.LengthError) as error:
        raise MeasureError(f"no start-up imbalance delays: {error}") from None


def seed(time, differential, kick):
    """Peak tank signal just before the imbalance is given and about 10 ns after it."""
    # EN crosses half the supply 50 ps into its edge, when the charge may already flow
    before = measure.window(time, kick - SEED_BEFORE, kick - 0.2e-9)
    after = measure.window(time, kick + SEED_AFTER[0], kick + SEED_AFTER[1])
    quiet = float(np.abs(differential[before]).max())
    grown = float(np.abs(differential[after]).max())
    if quiet > SEED_QUIET:
        raise MeasureError(f"the tank swung {1e3 * quiet:.3g} mV before the imbalance at "
                           f"{1e9 * kick:.1f} ns, so it started from noise")
    if grown < SEED_GROWN:
        raise MeasureError(f"the imbalance at {1e9 * kick:.1f} ns fell to {1e3 * grown:.3g} mV, "
                           "so the pair had no gain yet")
    return quiet, grown


def tail_release(time, tail, edge, end):
    """Delay from an enable edge to the tail current's first rise through half its settled value."""
    final = time_average(time, tail, end - WINDOW, end)
    if final < TAIL_LEAST:
        raise MeasureError(f"the tail current settled at {1e3 * final:.3g} mA before "
                           f"{1e9 * end:.1f} ns, so the tail never conducted")
    half = TAIL_SHARE * final
    if np.interp(edge, time, tail) >= half:
        raise MeasureError(f"the tail already carried half its current at the enable edge at "
                           f"{1e9 * edge:.1f} ns")
    rising = measure.crossings(time, tail, half, rising=True)
    rising = rising[(rising > edge) & (rising < end)]
    if not len(rising):
        raise MeasureError(f"the tail current never reached half its settled value after the "
                           f"enable edge at {1e9 * edge:.1f} ns")
    return rising[0] - edge


def startup(folder, delays=None):
    wave, centres, amplitudes = envelope(folder, ["en", "vdd", "preset", "presetting", "idd",
                                                  "tail"])
    time = wave["time"]
    vdd = float(wave["vdd"][-1])
    rises, falls = enable_edges(wave)

    # tail release after each enable edge
    first_tail_ns = 1e9 * tail_release(time, wave["tail"], rises[0], falls[0])
    restart_tail_ns = 1e9 * tail_release(time, wave["tail"], rises[1], falls[1])
    emit("first_tail_ns", first_tail_ns)
    emit("restart_tail_ns", restart_tail_ns)
    emit("tail_ns", max(first_tail_ns, restart_tail_ns))

    # the imbalance at each enable edge, before the pair has gain and then growing
    delays = delays or kick_delays()
    for name, edge, delay in (("first", rises[0], delays[0]), ("restart", rises[1], delays[1])):
        quiet, grown = seed(time, differential(wave), edge + delay)
        emit(f"{name}_quiet_mv", 1e3 * quiet)
        emit(f"{name}_seed_mv", 1e3 * grown)

    # hand-over from the preset to the OTA, once after each enable edge
    releases = measure.crossings(time, wave["presetting"], vdd / 2, rising=False)
    handovers = []
    for begin, end in zip(rises, falls):
        released = releases[(releases > begin) & (releases < end)]
        if len(released) != 1:
            raise MeasureError(f"{len(released)} preset releases after the enable edge at "
                               f"{1e9 * begin:.1f} ns, expected one")
        handovers.append(released[0])
    emit("preset_v", float(np.interp(handovers[0], time, wave["preset"])))
    emit("release_ns", 1e9 * (handovers[0] - rises[0]))

    # first start, settled before EN falls
    first = centres < falls[0]
    final = measure.settled_mean(centres[first], amplitudes[first], falls[0], WINDOW)
    first_ns = 1e9 * measure.start_time(centres[first], amplitudes[first], final, rises[0])
    emit("first_ns", first_ns)
    first_settle_ns = 1e9 * measure.start_time(centres[first], amplitudes[first], final,
                                               handovers[0], measure.LOOP_BAND)
    emit("first_settle_ns", first_settle_ns)

    # supply current with EN low, over the last 30 ns before EN rises again
    emit("idd_off_ua", 1e6 * measure.mean_in(time, wave["idd"], rises[1] - OFF_WINDOW,
                                             rises[1] - 1e-9, min_count=10))

    # restart, settled before EN falls again
    again = (centres > rises[1]) & (centres < falls[1])
    final = measure.settled_mean(centres[again], amplitudes[again], falls[1], WINDOW)
    emit("final_v", final)
    restart_ns = 1e9 * measure.start_time(centres[again], amplitudes[again], final, rises[1])
    emit("restart_ns", restart_ns)
    emit("time_ns", max(first_ns, restart_ns))
    restart_settle_ns = 1e9 * measure.start_time(centres[again], amplitudes[again], final,
                                                 handovers[1], measure.LOOP_BAND)
    emit("restart_settle_ns", restart_settle_ns)
    emit("settle_ns", max(first_settle_ns, restart_settle_ns))


def time_average(time, values, start, stop):
    """Mean over [start, stop], weighted by the record's own time steps."""
    inside = measure.window(time, start, stop)
    if inside.sum() < 10:
        raise MeasureError(f"{int(inside.sum())} points between {start:g} and {stop:g}")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def standby(folder):
    wave = measure.load(folder / "wave.txt", ["time", "vdd", "en", "idd"])
    time, stop = wave["time"], wave["time"][-1]
    vdd = float(wave["vdd"][-1])
    if np.any(wave["en"] > vdd / 2):
        raise MeasureError("EN rose during the standby run")

    # last quarter, and the quarter before it to show any creep
    length = STANDBY_SHARE * stop
    current = time_average(time, wave["idd"], stop - length, stop)
    earlier = time_average(time, wave["idd"], stop - 2 * length, stop - length)
    emit("idd_ua", 1e6 * current)
    emit("idd_earlier_ua", 1e6 * earlier)


def agc(folder):
    wave, centres, amplitudes = envelope(folder, ["vref"])
    time = wave["time"]
    # find the plateaus on a coarse grid, then take each level from the pin itself
    spans = measure.plateaus(time, wave["vref"], 0.005, 2 * WINDOW)
    if len(spans) != AGC_PLATEAUS:
        raise MeasureError(f"{len(spans)} VREF plateaus, expected {AGC_PLATEAUS}")
    spans = [(start, stop, measure.mean_in(time, wave["vref"], stop - WINDOW, stop, 10))
             for start, stop, _ in spans]

    # settled levels on each plateau, then each step's overshoot
    levels = [measure.settled_mean(centres, amplitudes, stop, WINDOW / 2)
              for _, stop, _ in spans]
    worst = 0.0
    for k in (1, 2):
        expected = 2.0 * (spans[k][2] - spans[k - 1][2])
        inside = (centres > spans[k][0]) & (centres <= spans[k][1])
        value = measure.step_overshoot(centres[inside], amplitudes[inside], spans[k][0],
                                       levels[k - 1], levels[k], expected)
        print(f"step {k}: {levels[k - 1]:.4f} to {levels[k]:.4f} V, overshoot {value:.2f}%",
              flush=True)
        worst = max(worst, value)
    emit("overshoot_pct", worst)

    # recovery from the large steps, each starting about 25% away from its new level
    worst = 0.0
    for k in (3, 4):
        expected = 2.0 * (spans[k][2] - spans[k - 1][2])
        inside = (centres > spans[k][0]) & (centres <= spans[k][1])
        value = 1e9 * measure.recovery_time(centres[inside], amplitudes[inside], spans[k][0],
                                            levels[k - 1], levels[k], expected)
        error = measure.percent(levels[k - 1], levels[k])
        print(f"step {k}: {levels[k - 1]:.4f} to {levels[k]:.4f} V, from {error:+.1f}%, "
              f"within 0.3% after {value:.1f} ns", flush=True)
        worst = max(worst, value)
    emit("recovery_ns", worst)


def top(folder):
    wave = measure.load(folder / "wave.txt",
                        ["time", "clk", "tck", "ready", "so", "start", "vdd", "idd",
                         "tankp", "tankn", "vref"])
    time = wave["time"]
    vdd = float(wave["vdd"].mean())

    # window from START to READY, which holds the whole gate
    starts = measure.crossings(time, wave["start"], vdd / 2, rising=True)
    readies = measure.crossings(time, wave["ready"], vdd / 2, rising=True)
    if len(starts) != 1 or len(readies) != 1:
        raise MeasureError(f"{len(starts)} START and {len(readies)} READY edges, expected one each")
    begin, end = starts[0], readies[0]

    # count implied by the clock period over the same window
    tck = measure.frequency(time, wave["tck"] - vdd / 2, time[0], time[-1], min_cycles=10)
    clock = measure.frequency(time, wave["clk"] - vdd / 2, begin, end)
    implied = clock * (GATE_CYCLES / tck) / TCK_DIVIDE
    count = measure.serial_word(time, wave["tck"], wave["ready"], wave["so"], vdd)
    emit("freq_ghz", clock * 1e-9)
    emit("count", count)
    emit("count_implied", implied)
    emit("count_error", count - implied)

    # amplitude and duty cycle over the same window
    centres, amplitudes = measure.cycle_amplitudes(time, differential(wave))
    amplitude = measure.mean_in(centres, amplitudes, begin, end, measure.MIN_CYCLES)
    inside = measure.window(time, begin, end)
    emit("amp_error_pct", measure.percent(amplitude, 2.0 * float(wave["vref"][inside].mean())))
    emit("duty_pct", measure.duty_cycle(time, wave["clk"], vdd / 2, begin, end))

    # supply power over the same window, the oscillator regulated
    inside = measure.window(time, begin, end)
    power = np.trapezoid(wave["vdd"][inside] * wave["idd"][inside], time[inside])
    emit("power_mw", 1e3 * power / (time[inside][-1] - time[inside][0]))


def qualified_starts(time, en, clk_ok, vdd):
    """EN's spans and the CLK_OK rise in each, checked as three starts and one ended early."""
    en_rises = measure.crossings(time, en, vdd / 2, rising=True)
    en_falls = measure.crossings(time, en, vdd / 2, rising=False)
    ok_rises = measure.crossings(time, clk_ok, vdd / 2, rising=True)
    ok_falls = measure.crossings(time, clk_ok, vdd / 2, rising=False)
    if len(en_rises) != STARTS + 1 or len(en_falls) != STARTS + 1:
        raise MeasureError(f"{len(en_rises)} rising and {len(en_falls)} falling enable edges, "
                           f"expected {STARTS} starts and one that EN ends early")
    if len(ok_rises) != STARTS or len(ok_falls) != STARTS:
        raise MeasureError(f"{len(ok_rises)} rising and {len(ok_falls)} falling CLK_OK edges, "
                           f"expected one of each in each of the first {STARTS} starts")

    # each CLK_OK rise inside its own EN-high span, each fall in the EN-low span after it
    for k in range(STARTS):
        if not en_rises[k] < ok_rises[k] < en_falls[k]:
            raise MeasureError(f"CLK_OK rises at {ok_rises[k]:g}, outside EN's span "
                               f"{en_rises[k]:g} to {en_falls[k]:g}")
        if not en_falls[k] < ok_falls[k] < en_rises[k + 1]:
            raise MeasureError(f"CLK_OK falls at {ok_falls[k]:g}, outside EN's low span")
    return en_rises, en_falls, ok_rises


def early_fall(time, wave, start, vdd):
    """Check that nothing moves at CLK, the buffer, CLK_OK or DIV8 from the early start on."""
    for name in ("clk", "clktree", "clk_ok", "div8"):
        edges = measure.edges_between(time, wave[name], vdd / 2, start, time[-1])
        if edges:
            raise MeasureError(f"{edges} {name} edges after {start:g}, in the start that EN "
                               f"ends before CLK_OK")


def qual(folder):
    wave = measure.load(folder / "wave.txt",
                        ["time", "en", "vdd", "conv", "clk", "clktree", "div8", "clk_ok"])
    time = wave["time"]
    vdd = float(np.median(wave["vdd"]))
    en_rises, en_falls, ok_rises = qualified_starts(time, wave["en"], wave["clk_ok"], vdd)

    # steady period and edges before the EN fall of the longest running start
    # The gate passes a cycle or two after EN falls, so the window may end at the fall.
    longest = int(np.argmax(en_falls[:STARTS] - ok_rises))
    stop = en_falls[longest]
    steady = stop - STEADY_WINDOW
    if steady < ok_rises[longest]:
        raise MeasureError(f"start {longest + 1} runs for less than {STEADY_WINDOW:g} "
                           f"after CLK_OK")
    period = 1.0 / measure.frequency(time, wave["clk"] - vdd / 2, steady, stop, min_cycles=20)
    emit("period_ps", 1e12 * period)

    # runts and mid-rail stays at the clock-tree input and after its buffer
    runts, ratios = [], []
    for name in ("clk", "clktree"):
        signal = wave[name]
        count = measure.short_pulses(time, signal, vdd / 2, RUNT_SHARE * period)
        edge = measure.edge_time(time, signal, EDGE_LOW * vdd, EDGE_HIGH * vdd, steady, stop)
        stay = measure.longest_stay(time, signal, EDGE_LOW * vdd, EDGE_HIGH * vdd)
        emit(f"{name}_runts", count)
        emit(f"{name}_edge_ps", 1e12 * edge)
        emit(f"{name}_stay_ratio", stay / edge)
        runts.append(count)
        ratios.append(stay / edge)
    emit("runts", max(runts))
    emit("stay_ratio", max(ratios))

    # DIV8 edges from each EN rise to its CLK_OK rise
    false_edges = sum(measure.edges_between(time, wave["div8"], vdd / 2, first, last)
                      for first, last in zip(en_rises, ok_rises))
    emit("div8_false_edges", false_edges)

    # DIV8 pulses from each CLK_OK rise to the EN fall that ends its start
    # The gate passes a cycle or two after EN falls and the hold then cuts the divider's
    # pulse in progress, so that last pulse is left out.
    div8_period = 1.0 / measure.frequency(time, wave["div8"] - vdd / 2, ok_rises[longest],
                                          stop, min_cycles=DIV8_CYCLES)
    emit("div8_period_ps", 1e12 * div8_period)
    div8_runts, first_edges = 0, []
    for k in range(STARTS):
        found = measure.pulses_within(time, wave["div8"], vdd / 2, ok_rises[k], en_falls[k])
        if not found:
            raise MeasureError(f"no whole DIV8 pulse between CLK_OK at {ok_rises[k]:g} and "
                               f"EN's fall at {en_falls[k]:g}")
        div8_runts += sum(1 for _, width, _ in found if width < RUNT_SHARE * div8_period)
        first_edges.append((found[0][0] - ok_rises[k]) / period)
    emit("div8_runts", div8_runts)

    # enable to CLK_OK and CLK_OK to the first DIV8 edge, the slowest and the soonest start
    delays = ok_rises - en_rises[:STARTS]
    for k, delay in enumerate(delays):
        print(f"start {k + 1}: CLK_OK {1e9 * delay:.1f} ns after EN, the first DIV8 edge "
              f"{first_edges[k]:.2f} CLK periods after CLK_OK", flush=True)
    emit("ok_delay_ns", 1e9 * float(delays.max()))
    emit("div8_first_periods", min(first_edges))

    # the start that EN ends before CLK_OK
    early_fall(time, wave, en_rises[STARTS], vdd)
    print(f"start {STARTS + 1}: EN falls {1e9 * (en_falls[STARTS] - en_rises[STARTS]):.1f} ns "
          f"after it rises, with no CLK, CLK_OK or DIV8 edge to the end of the record", flush=True)

    # gate delay from the converter output to CLK, rising less falling
    # The window ends a period before EN falls, so that a converter edge in the gate's last
    # picoseconds, whose CLK edge may be held, is not read as a missing one.
    rise, fall = measure.edge_delays(time, wave["conv"], wave["clk"], vdd / 2, steady,
                                     stop - period)
    emit("gate_rise_ps", 1e12 * rise)
    emit("gate_fall_ps", 1e12 * fall)
    emit("gate_skew_ps", 1e12 * (rise - fall))


def starts(folder):
    """Start-up figures of the first start and the restart, then the clock qualification's."""
    startup(folder)
    qual(folder)


BENCHES = {"osc": osc, "tune": tune, "span": span, "trim": trim, "startup": starts,
           "agc": agc, "top": top, "standby": standby}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post: SIGNOFF_DIR is not set")
    try:
        BENCHES[argv[1]](Path(folder))
    except MeasureError as error:
        sys.exit(f"post {argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)

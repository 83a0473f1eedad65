# pelosc

pelosc is a 1 GHz LC clock oscillator, hard IP for a SKY130 microcontroller. An NMOS
cross-coupled pair sustains a tank made of a 10 nH centre-tapped coil, fixed MIM, a 5-bit MIM trim
bank and 16 back-to-back varactor units. The varactors' control nodes join on the tank's symmetry
plane, where the differential signal sees a virtual ground, so Vctrl is fed directly with no
choke, and the tuning follows Δf/f = -½·ΔCv/(C + Cv). A peak detector against a matched replica
regulates the amplitude through a five-transistor OTA that sets the pfet_01v8 tail. A CML-to-CMOS
converter drives the clock-tree input through a clock qualification, which holds CLK low from EN
until the converter has run 13 to 16 whole cycles, opens its gate in a low phase and raises
CLK_OK with the first edge. A TSPC divide-by-8, held in a set state until CLK_OK, feeds a
test-mode counter that reports the frequency to the tester over a serial pin.

```
   EN --> [agc: OTA -> degenerated V-to-I -> tail mirror] <-- [amp_det: detector | replica] <-- VREF
           |  TAILG                                              ^ AC-coupled taps
        [core: pfet_01v8 tail] -- CT -- [coil 10 nH, Q 12]       |
        [core: NMOS pair, 16 varactor units] <-- VCTRL    TANKP / TANKN ------+
        [tank_caps: fixed MIM, 5-bit bank, CT decoupling] <-- TRIM[4:0]       |
        [bias, boost] <-- IBIAS                                         [cml2cmos]
                                                                              | CONV
                                                                [clkq: count 13, gate] --> CLK (clock-tree input), CLK_OK
                                                                              |
                                                                          [div8 TSPC, held until CLK_OK]
                                                                              | f0/8
   TCK, RST_N, TEST_EN, START, GATE_SEL[2:0] --------------------------> [freq_meter] --> SO, READY
```

## Results

The figures below come from the CI run of commit a9fdd4b (`.ci/run` in a fresh clone with an empty
HOME, which runs the unit tests and `signoff run` on `signoff/pelosc.toml`,
`signoff/pelosc_core.toml` and `signoff/pelosc_crossing.toml`), except where a row names another
run. The core (pair, tail and
varactors) is simulated from its drawn layout's capacitance-only extraction in every bench, with
its parallel fingers merged again (the varactors as one instance a line with m=16), and the
other blocks from their schematics with estimated wire loads outside the core. The corners are
tt (1.8 V, 27 °C), ss (1.62 V, -40 °C, resistors and capacitors high) and ff (1.98 V, 85 °C,
low). Mismatch figures span 10 fixed seeds at each corner. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same figures for a user, with the pins, the
tester procedure, the area and the main curves.

That run ended SIGNOFF PASS on `signoff/pelosc.toml`: its spec check met all 30 rows at every
corner where they apply (1590 s), and its faults check caught all four planted faults,
gray_shift (91 logic bench failures), replica_ratio (amplitude +21.4 to +34.8%), replica_tap
(-16.0 to -17.5%) and coil_coupling (model error 16.9 to 17.1%), each at tt, ss and ff alike.
`signoff/pelosc_core.toml` ended SIGNOFF OPEN on the licon.16 'tool:' row alone, with fine_span
met on the drawn core at every corner and LVS matched. `signoff/pelosc_crossing.toml`, which
keeps the duty cycle's worst crossing (ss transistors at 1.62 V and -40 °C with resistors and
capacitors low) as a row of its own, ended SIGNOFF PASS with 49.59% and 48.67 to 50.19% over 10
seeds. loop_settling is met at ss by 1.1 ns (98.92 ns), and stays on the pending list with the
crossings' miss.

The converter's load resistor was raised from 6.9 to 14.9 kΩ since the CI run of commit 0d597d8
(design failures, "Converter output stage at slow transistors and low passives"). It widens the
swing at the converter's inverter, so the duty cycle at the clock-tree input moved from 50.59,
49.08 and 50.58% to 50.18, 50.52 and 49.91% at tt, ss and ff, and from 46.39% to 49.59% at the
crossing above. Among the other figures, the loop settling and the loop recovery moved by up to
1.1 ns, the agc overshoot by up to 0.13 points, the gate's rise-minus-fall delay by up to 0.9 ps,
the first start's EN-to-CLK_OK time by about one clock period at tt and ss, the power at ff from
5.07 to 4.97 mW, the tank about 10 ns after the imbalance by up to 0.7 mV, and the test-mode
count error with the whole count that each run reads. The rest agree to a unit in their last
printed digit.

The merged varactor fingers draw their mismatch once a line where 16 fingers drew it 16 times,
so the varactors' own share of a line's mismatch is four times that of 16 separate fingers, a
pessimistic draw.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| fine_span (%) | ≥ 2 | 2.78 | 2.15 | 3.49 | tune |
| fine_span on the drawn core (%), core configuration | ≥ 2 | 2.78 | 2.16 | 3.46 | span |
| fine_monotonic (%) | ≥ 0 | 0.079 | 0.012 | 0.038 | tune |
| coarse_step, the largest step, across codes 15 and 16 (%) | ≤ 1 | 0.67 | 0.71 | 0.64 | trim |
| reach_low, code 31 at 1.5 V (GHz) | ≤ 1 | 0.910 | 0.863 | 0.960 | trim |
| reach_high, code 0 at 0.3 V (GHz) | ≥ 1 | 1.106 | 1.051 | 1.166 | trim |
| amplitude (%) | ±10 | +0.61 | -0.71 | +1.78 | osc |
| amplitude_mismatch, 10 seeds (%) | ±10 | -2.3 to +2.6 | -3.5 to +1.2 | -1.2 to +3.8 | osc |
| duty, with the clock gate in the path (%) | 47 to 53 | 50.18 | 50.52 | 49.91 | osc |
| duty_mismatch, 10 seeds (%) | 47 to 53 | 49.73 to 50.90 | 49.82 to 51.13 | 49.44 to 50.67 | osc |
| duty_crossing, ss transistors at 1.62 V, -40 °C, passives low, crossing configuration (%) | 47 to 53 | | 49.59 | | osc |
| duty_crossing_mismatch, 10 seeds (%) | 47 to 53 | | 48.67 to 50.19 | | osc |
| startup, worse of the first start and the restart (ns) | ≤ 500 | 44.5 | 130.4 | 114.6 | startup |
| first start, restart after EN off for 100 ns (ns) | | 44.5, 27.5 | 130.4, 121.2 | 114.6, 90.4 | startup |
| tail_release, EN to half the settled tail current, worse of the two starts (ns) | ≤ 20 | 7.97 | 9.63 | 7.61 | startup |
| first start, restart (ns) | | 7.97, 7.36 | 9.63, 9.10 | 7.61, 6.66 | startup |
| loop_settling, hand-over to within 0.3%, worse of the two starts (ns) | ≤ 100 | 97.0 | 98.9 | 94.2 | startup |
| first start, restart (ns) | | 97.0, 73.9 | 98.9, 69.7 | 94.2, 80.6 | startup |
| tank before and about 10 ns after the 1 mV imbalance, first start (mV) | | 0.083, 93.5 | 0.073, 18.5 | 0.082, 109.1 | startup |
| the same at the restart (mV) | | 0.041, 864 | 0.045, 515 | 0.052, 858 | startup |
| hand-over after EN rises (ns) | | 96.8 | 114.8 | 78.2 | startup |
| preset level of the OTA output at the hand-over (V) | | 0.946 | 1.002 | 0.879 | startup |
| idd_off_ua, supply current 70 to 100 ns after EN falls (µA) | | 1.51 | 1.38 | 2.92 | startup |
| standby_current, supply current after 1.5 µs with EN low (µA) | ≤ 2 | 0.0055 | 0.00024 | 1.24 | standby |
| clock_runts, pulses under 40% of the period at CLK or after the clock-tree buffer, three starts | 0 | 0 | 0 | 0 | startup |
| clock_mid_rail, longest stay between 10% and 90% of VDD against the steady edge | ≤ 2 | 1.008 | 1.088 | 1.024 | startup |
| div8_false_edges, DIV8 edges before CLK_OK, three starts | 0 | 0 | 0 | 0 | startup |
| div8_runts, DIV8 pulses under 40% of its period from CLK_OK to EN's fall, the pulse that EN's fall cuts left out, three starts | 0 | 0 | 0 | 0 | startup |
| EN to CLK_OK, first start, restart, restart after a 20 ns EN-low pulse (ns) | | 38.7, 28.8, 26.8 | 50.6, 39.3, 37.2 | 37.6, 28.9, 26.8 | startup |
| CLK_OK to the first DIV8 edge, soonest start (CLK periods) | | 3.22 | 3.31 | 3.17 | startup |
| gate rise-minus-fall delay (ps) | | -2.61 | +1.83 | -0.99 | startup |
| agc_stability (%) | ≤ 20 | 3.46 | 0.74 | 10.55 | agc |
| loop_recovery, VREF step that leaves the loop 25% off, to within 0.3% (ns) | ≤ 100 | 90.5 | 70.1 | 90.5 | agc |
| main_typical, main (GHz) | 0.9 to 1.1 | 0.9913 | 0.9472 | 1.0362 | top |
| count (counts) | ±1 | +0.35 | +0.11 | -0.45 | top |
| power (mW) | ≤ 8 at tt | 3.74 | 3.10 | 4.97 | top |
| model_agreement, model against the transistors at code 10, Vctrl 0.7 V (%) | ≤ 1 | 0.30 | 0.26 | 0.28 | model |
| phase_noise at 1 MHz, model estimate (dBc/Hz) | ≤ -112 at the worst corner | -124.1 | -125.6 | -122.9 | model |
| model amplitude error from the offsets of 10 seeds (%) | | -1.41 to +2.22 | -1.33 to +2.27 | -1.42 to +2.19 | model |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | rtl |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 2.268 ns, 0.195 ns | | | flow |
| crossing_slack_ns, the Gray bits and the gate across the clocks, slow corner (ns) | | 5.433 | | | flow |

The start-up and clock qualification rows come from one deck, the startup bench, which runs EN
through a first start of 320 ns, 100 ns low, a restart of 320 ns, a 20 ns EN-low pulse, a third
start of 110 ns, another 20 ns pulse, and a fourth start that EN ends 26 ns after it rises,
while the cycle count still runs. The clock rows count at the clock-tree input and after its
buffer over the first three starts, and the fourth must show no CLK, CLK_OK or DIV8 edge to the
end of the record. The duty rows hold with the gate in the clock path, and the gate's own
rise-minus-fall delay stays within a few picoseconds. idd_off_ua is the mean over the last 30 ns
of the 100 ns during which EN is low, while the trim bank's off-state nodes still recover; the
standby bench gives the leakage alone, with EN low for 2 µs from an operating point found with
EN low.

The clock qualification (`circuits/pelosc_clkq.spice`) holds 54 MOS devices, counted through
its latch subcircuit, against 345 before. It counts converter cycles as charge steps: each cycle
of a hysteretic squarer shares a 0.18 pF MIM node with 8 fF emptied to VSS, and an inverter on
that node ends the count after 13 cycles at tt and ff and 16 at ss. Two static latches retime
the request on the converter output, the second one holding VALID, which EN clears about 7 ns
after it falls. The divide-by-8 has no supply header: while the gate is closed its hold clears
each later stage's dynamic node and sets the first stage's output, so its first edge comes about
three CLK periods after CLK_OK. A one-shot boost from the EN edge in the bias block releases the
tail within 10 ns at every corner and draws nothing once it ends.

The drawn core measures 75.15 × 57.02 µm (4285 µm², from LVS), and its own wiring adds 71.7 fF to
TANKP and 70.9 fF to TANKN. The core configuration lists the drawn core alone, and the span deck
includes the other leaves' schematics itself. Its DRC reports no error in the kit's KLayout deck,
and Magic's full rules mark each varactor gate under licon.16, which stays on the pending list as
a fault of the rule deck. LVS matches, and the planted layout fault is caught by LVS.

The osc, startup and top benches were also run once at six crossings of the supply,
temperature and passive ranges, outside CI (design document "Crossing runs", commit 2ec4052).
The duty cycle at the clock-tree input lay between 49.25% and 50.49%, the amplitude within
-0.48% to +2.64% of twice VREF and the count error within -0.42 to +0.77 counts, and the tail
and the clock were clean at every start that gave figures. At ff with 1.98 V, -40 °C and low
passives the loop settled 103.0 ns after its hand-over, 3.0 ns over loop_settling, at ff with
1.98 V, 85 °C and high passives the first start had not settled within the bench's 320 ns, and
at ss with 1.98 V and -40 °C the fourth start, which EN ends 26 ns after it rises, gave a CLK_OK
pulse after EN had fallen, which voids that run. All three are open on the pending list.

The rows that are not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

### Starts and bench lengths

Every bench starts from the specification's 1 mV tank imbalance, with the fixture's seeded tank
noise on top. The bias block's start-up boost releases the tail 7.6 to 9.6 ns after EN at the
three corners (tail_release), so the fixture puts a charge of 1 mV on the tank's differential
capacitance 14 ns after a first enable edge and 10 ns after a restart, at every corner and
crossing alike. The startup bench voids a run in which the tank swings by more than 0.5 mV
before the imbalance or by less than 0.5 mV about 10 ns after it, so a change of the enable
timing cannot silently turn the start back into a start from noise (design failures, "Imbalance
given before the pair has gain", "Start-up imbalance given after the pair had gain" and "Restart
imbalance given after the noise had grown"). The fixture also sets a nodeset of 0.1 V on the
tank lines and the centre tap, which the varactor model needs for an operating point at ff,
1.98 V and -40 °C (design failures, "Operating point at fast and cold").

Every bench's stop and plateau lengths are `.param` lines in `benches/lengths.spice`, which the
decks include, and which the trim bench's generator and the startup bench's imbalance check
read through `benches/lengths.py`. Shorten a bench there. The amplitude comes within 0.3% of its
final level about 190 ns after EN rises at tt, and its last approach, not the start, sets every
bench's first plateau. The osc bench ends at 400 ns and reads two 55 ns windows, the shortest
that hold 50 cycles at the lowest frequency with margin: the planted fault replica_tap, whose
amplitude at ss is 17% low, needs that stop for its windows to agree within 0.3%. The trim bench
reads frequency only, which settles within 0.1% by 150 ns, so its first plateau is 260 ns. The
trim staircase runs as two decks split at code 16, both written and run by the command bench
`benches/trim.py` through the corner's header and netlist. The first deck ends on code 16, so
the step across the major carry (codes 15 and 16, where every bit flips) is read inside one
transient, and code 16 is read in both decks as a check that they agree (code16_repeat_pct).

Each deck takes its maximum time step from `benches/step.spice`: 20 ps for the osc bench and the
trim decks, 100 ns for the standby bench with EN low, and 10 ps for the benches whose figures
moved by more than a tenth of their margin at 20 ps, or that saved nothing by it (design
document "Time step", `doc/time_step.rst`).

### Run time

Each lever of the run time was measured at tt by a run before it and a run after it
(`signoff sim signoff/pelosc.toml BENCH --corner tt --samples 0`, user CPU of signoff and its
ngspice run), with each pair run side by side on the eight cores beside two to eight other single-threaded runs
(the qual pair beside four to eight, and the one-deck trio beside the six crossing runs, so that
those three were oversubscribed: the same two decks of commit 3ca6289 took 703 s and 562 s with
two other runs, and the merged deck 1416 s with two to seven others). No run had the machine to
itself, so the absolute times are high and only each pair's ratio is read:

| Lever | Bench | Before | After | Saving |
|---|---|---|---|---|
| compact clock qualification, 345 to 54 MOS devices | osc, 360 ns at 10 ps | 826 s (commit 3a722c5) | 369 s (commit 7e50e9a) | 55% |
| compact clock qualification | qual, 610 ns at 10 ps | 1386 s (commit 3a722c5) | 633 s (commit 7e50e9a) | 54% |
| 20 ps maximum step | osc, 400 ns | 378 s at 10 ps | 286 s at 20 ps (commit 2d0df48) | 24% |
| earlier start (boost, imbalance 14 ns after EN) | osc, 360 ns at 10 ps | 934 s (commit 3a722c5) | 976 s (commit 814510d) | none, 4% more |
| osc windows of 55 ns against 60 ns | osc | 360 ns stop | 400 ns stop | none: the planted fault replica_tap at ss needs the longer stop |
| one deck for the start-up and the clock qualification | startup 741 ns and qual 610 ns, against one deck of 967 ns, at 10 ps | 1003 s + 740 s (commit 3ca6289) | 1358 s (commit e8524a7) | 22% |
| core varactor fingers merged, 32 instances to 2 with m=16 | osc deck of the CI run of commit 63ea00d cut to 80 ns, ngspice on one thread | 39.6 s and 55.2 s | 24.6 s and 29.0 s | 38% and 47% |

The varactor pairs were run side by side, twice, straight from ngspice on the deck that signoff
wrote, with one to four other runs on the eight cores whose number changed between the pairs. The
saving holds for every whole-circuit bench: each varactor finger's charge is a behavioural source
with log(cosh) terms, evaluated at every Newton step, and the 32 fingers took about as long as
the rest of the circuit together. The seeded tank noise, a breakpoint every 200 ps, costs a
further 15% of such a run (29.0 s against 24.7 s without it, side by side); it stays, because the
startup bench must show that the noise alone starts no oscillation.

The CPU time of a run below is the user time of a single run of `signoff sim
signoff/pelosc.toml BENCH --corner C --samples 0` at commit 0d597d8 (the crossing
configuration's at commit 2ec4052, in its crossing run), each beside three to five
other single-threaded runs on the eight cores, except for the top, standby and span benches,
whose time is the mean wall time of their three runs in the CI run of commit 0d597d8, with every
core busy. The model time includes its block runs and its 450 ns comparison transient, two at
a time.

| Bench | Simulated time | Runs in CI | CPU a run |
|---|---|---|---|
| osc | 400 ns | 3 + 30 mismatch + 6 for two faults | 2.7 min at tt |
| tune | 1450 ns | 3 | 13.8 min at ss |
| trim | 1560 ns and 1460 ns, two decks at once | 3 | 19.8 min at tt (9.9 min a deck) |
| startup | 967 ns, four starts | 3 | 9.4 min at ff |
| agc | 700 ns | 3 | 10.1 min at ff |
| top | 975 ns | 3 | 12.2 min of wall time |
| standby | 2 µs, EN low | 3 | 0.7 min of wall time |
| model | block runs and a 450 ns transient, two at a time | 3 + 3 for its fault | 6.9 min at tt |
| span (core configuration) | 680 ns | 3 | about 6 min of wall time |
| osc (crossing configuration) | 400 ns | 1 + 10 mismatch | 1.5 min at ss_rc_low |
| rtl, flow | | 1 each | 4.7 min of wall time for the flow |

The whole CI run of commit a8d0659 (`time bash .ci/run` in a fresh clone with an empty HOME)
took 191 CPU minutes (user 189.9 and system 1.4 minutes) and 31.9 minutes of wall time on eight
cores, with nothing else on the machine, the crossing configuration included (139 s of its
wall time). That of commit a9fdd4b, with the same circuits and benches, had taken 236 CPU
minutes and 39.2 minutes, that of commit 0d597d8 412 CPU minutes and 73.1 minutes with one or
two other single-threaded runs on the machine for part of it, and that of commit 63ea00d 834
CPU minutes and 131.6 minutes. No lever of the run time changed between the runs of commits
0d597d8 and a8d0659, so the difference lies in the machine and its load, not in the design. The run is still over the planned 180 CPU minutes, and ci_cpu_time stays on the pending list with this figure (design failures, "CI
run time over its budget", "CI run time with the faster loop" and "CI over its time limit").

## Quick start

You need the machine's open-source tool set (ngspice 45, Icarus Verilog, Verilator, Yosys with
read_slang, OpenROAD with its flow scripts and the SKY130 PDK under `$PDK_ROOT`) and the sign-off
command `signoff`, which judges every figure against the specification. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

Run the whole-circuit bench at the typical corner, which prints the frequency, amplitude, duty
cycle and test-mode count:

    make main

Run the project's tests and `signoff run` on every configuration in `signoff/`:

    make test

`make sim BENCH=osc CORNER=ss` runs one bench at one corner while you work. `make gmid` sweeps the
device tables in `benches/gmid/tables`, and `make flow` takes the test logic through the stock
OpenROAD flow. `make crossings` runs the shortest benches once at the crossings of the supply,
temperature and passive ranges, outside CI, and renews the tables of `doc/crossings.rst`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply |
| EN | input | CMOS | high starts the oscillator, and low switches every current off and holds CLK and DIV8 low, though DIV8's last pulse can be short |
| TRIM[4:0] | input | CMOS, static | coarse trim code, 0 is the highest frequency |
| VCTRL | input | 0.3 to 1.5 V | fine tuning, on the varactors' symmetry plane |
| VREF | input | 0.30 V nominal | the differential peak amplitude is 2·VREF |
| IBIAS | input | 20 µA into the pin | bias current |
| CLK | output | CMOS | clock at the clock-tree input, low until the oscillation is valid and first pulse of full width, for an EN rise with VDD in range |
| DIV8 | output | CMOS | CLK divided by 8, to the test logic, low until CLK_OK |
| CLK_OK | output | CMOS | high from the first CLK edge after qualification until EN falls, for an EN rise with VDD in range |
| TCK | input | CMOS | 50 MHz tester clock |
| RST_N | input | CMOS | asynchronous reset of the test logic |
| TEST_EN, START | input | CMOS | test mode, and a rising edge that starts one measurement |
| GATE_SEL[2:0] | input | CMOS | gate of 16·2^GATE_SEL TCK cycles (codes 6 and 7 give 1024) |
| SO, READY | output | CMOS | count, MSB first, one bit per TCK while READY is high |

## Test mode

A rising edge of START, sampled on TCK, opens a gate of 16·2^GATE_SEL TCK cycles. START is ignored
from then until READY falls, so a tester can hold it high as a handshake. The gate passes into the
divided-clock domain through two flip-flops, and a 12-bit Gray counter counts the divided clock
while it is open, saturating at 4095. Six TCK cycles after the gate closes, READY rises and SO
shifts the count out MSB first for 12 TCK cycles. READY is timed from TCK alone, so a stopped
oscillator reads 0. With the 16-cycle gate at 1 GHz the count is 40, and the frequency is
f0 = 8·count·f_TCK/(16·2^GATE_SEL), within one count.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level `pelosc.spice` with its wire loads |
| layout/ | the gdstk script that draws the core, and the script that plots it |
| benches/ | ngspice decks and their lengths (`lengths.spice`), the trim command bench, their figures (`post.py`, `measure.py`) and the gm/ID sweep |
| rtl/, tb/ | the test-mode logic, its benches and the d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the crossing corners outside CI, their runner and the table writer |
| doc/ | datasheet, design review, design failures, crossing runs, time step records, plots |
| tests/ | unit tests, cases written here, planted faults |

## Tools

`signoff` is the project's sign-off command and is needed to run `make test`. The Python scripts
need NumPy, and the tests need pytest, which `.ci/run` installs from PyPI.

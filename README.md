# pelosc

pelosc is a 1 GHz LC clock oscillator, hard IP for a SKY130 microcontroller. An NMOS
cross-coupled pair sustains a tank made of a 10 nH centre-tapped coil, fixed MIM, a 5-bit MIM trim
bank and 16 back-to-back varactor units. The varactors' control nodes join on the tank's symmetry
plane, where the differential signal sees a virtual ground, so Vctrl is fed directly with no
choke, and the tuning follows Δf/f = -½·ΔCv/(C + Cv). A peak detector against a matched replica
regulates the amplitude through a five-transistor OTA that sets the pfet_01v8 tail. A CML-to-CMOS
converter drives the clock-tree input through a clock qualification, which holds CLK low from EN
until the converter has run twelve whole cycles, opens its gate in a low phase and raises CLK_OK
with the first edge. A TSPC divide-by-8, held in reset until CLK_OK, feeds a test-mode counter
that reports the frequency to the tester over a serial pin.

```
   EN --> [agc: OTA -> degenerated V-to-I -> tail mirror] <-- [amp_det: detector | replica] <-- VREF
           |  TAILG                                              ^ AC-coupled taps
        [core: pfet_01v8 tail] -- CT -- [coil 10 nH, Q 12]       |
        [core: NMOS pair, 16 varactor units] <-- VCTRL    TANKP / TANKN ------+
        [tank_caps: fixed MIM, 5-bit bank, CT decoupling] <-- TRIM[4:0]       |
        [bias] <-- IBIAS                                                [cml2cmos]
                                                                              | CONV
                                                                [clkq: count 12, gate] --> CLK (clock-tree input), CLK_OK
                                                                              |
                                                                          [div8 TSPC, reset until CLK_OK]
                                                                              | f0/8
   TCK, RST_N, TEST_EN, START, GATE_SEL[2:0] --------------------------> [freq_meter] --> SO, READY
```

## Results

All figures below come from one `.ci/run` of commit 459fd08 in a fresh clone with an empty HOME (`signoff run` of
`signoff/pelosc.toml` and `signoff/pelosc_core.toml`). The transistor figures are the same as those of the runs of commits 74f6e11 and 95ab9e3 before it. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same figures for a user, with the pins, the tester procedure, the area and the main curves. The core (pair, tail and varactors) is
simulated from its drawn layout's capacitance-only extraction in every bench, with its parallel
fingers merged again, and the other blocks from their schematics with estimated wire loads
outside the core. The rows marked with an asterisk come from later single runs with the
1 mV start-up imbalance (see "Starts and bench lengths" below), and the others from that CI run,
which started every bench from tank noise. The time column is the CPU time of one run at tt,
measured as described below.
The corners are tt (1.8 V, 27 °C), ss (1.62 V, -40 °C, resistors and capacitors high) and ff
(1.98 V, 85 °C, low).

| Row | Limit | tt | ss | ff | Bench | CPU a run at tt |
|---|---|---|---|---|---|---|
| fine_span (%) | ≥ 2 | 2.78 | 2.15 | 3.49 | tune | 11.7 min |
| fine_span on the drawn core (%), core configuration * | ≥ 2 | 2.78 | 2.16 | 3.46 | span | 5.9 min |
| fine_monotonic (%) | ≥ 0 | 0.078 | 0.011 | 0.038 | tune | |
| resolution of the repeated point (%) | | 0.0002 | 0.0008 | 0.0002 | tune | |
| coarse_step (%) * | ≤ 1 | 0.67 | 0.70 | 0.64 | trim | 14.6 min in two decks |
| reach_low, code 31 at 1.5 V (GHz) * | ≤ 1 | 0.910 | 0.863 | 0.960 | trim | |
| reach_high, code 0 at 0.3 V (GHz) * | ≥ 1 | 1.106 | 1.051 | 1.166 | trim | |
| amplitude (%) | ±10 | +0.27 | -1.16 | +1.52 | osc | 3.3 min |
| amplitude_mismatch, 10 seeds (%) | ±10 | -2.8 to +2.4 | -4.0 to +0.9 | -1.7 to +3.8 | osc | |
| duty (%) | 47 to 53 | 49.38 | 49.98 | 49.44 | osc | |
| duty_mismatch, 10 seeds (%) | 47 to 53 | 48.63 to 49.92 | 49.18 to 50.54 | 48.63 to 50.02 | osc | |
| cm_dip_mv, common-mode dip at the line minima (mV) | | 1.62 | 1.85 | 1.41 | osc | |
| startup, worse of the first start and the restart (ns) * | ≤ 500 | 150 | 168 | 145 | startup | 7.4 min |
| first start, restart after EN off for 100 ns (ns) * | | 150, 135 | 168, 144 | 145, 110 | startup | |
| tank 10 ns after the 1 mV imbalance, first start and restart (mV) * | | 8.2, 65 | 2.0, 5.3 | 1.3, 123 | startup | |
| idd_off_ua, supply current with EN low (µA) * | | 1.46 | 1.25 | 2.44 | startup | |
| standby.idd_ua, supply current after 1.5 µs with EN low (µA) * | | 0.0024 | 0.0002 | 0.71 | standby | 0.4 min |
| preset level of the OTA output at the hand-over (V) * | | 0.878 | 0.941 | 0.824 | startup | |
| agc_stability (%) | ≤ 20 | 0.87 | 0.98 | 4.75 | agc | 5.8 min |
| main_typical, main (GHz) | 0.9 to 1.1 | 0.9913 | 0.9473 | 1.0362 | top | 8.4 min |
| count (counts) | ±1 | +0.35 | +0.11 | -0.45 | top | |
| power (mW) | ≤ 8 at tt | 3.44 | 2.90 | 4.64 | top | |
| logic_bench, logic_reset | 0 | 0, 0 | | | rtl | under 1 min (CI run) |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 2.268 ns, 0.195 ns | | | flow | about 3 min (CI run) |
| crossing_slack_ns, the Gray bits and the gate across the clocks (ns) | | 5.433 (slow corner, the worse) | | | flow | |
| model_agreement, model against the transistors at code 10, Vctrl 0.7 V (%) | ≤ 1 | 0.31 | 0.26 | 0.28 | model | 4.6 min (CI run) |
| phase_noise at 1 MHz, model estimate (dBc/Hz) | ≤ -112 at the worst corner | -124.1 | -125.6 | -122.9 | model | |
| model amplitude error from the offsets of 10 seeds (%) | | -0.90 to +1.85 | -0.90 to +1.79 | -0.88 to +1.84 | model | |

idd_off_ua is the mean over the last 30 ns of the 100 ns during which EN is low. It still holds
the recovery of the trim bank's off-state nodes, which the weak pull-ups recharge over about a
microsecond after the tank's common mode falls. The standby bench gives the leakage alone. It
holds EN low for 2 µs from an operating point found with EN low, so nothing oscillates, and
averages the supply current over the last quarter of the run, which agrees with the quarter
before it. The drawn core
measures 75.15 × 57.02 µm (4285 µm², from LVS), and its own wiring adds 71.7 fF to TANKP and
70.9 fF to TANKN. The core configuration's DRC reports no error in the kit's KLayout deck, and
Magic's full rules mark each varactor gate under licon.16, which stays on the pending list as a
fault of the rule deck. LVS matches, and the planted layout fault is caught by LVS.

The clock qualification is judged by the qual bench, which runs EN through a first start, a
restart after 100 ns low and a restart after a 20 ns EN-low pulse. The figures below come from
single runs of commit 716c9d3 (`signoff sim signoff/pelosc.toml qual --corner CORNER`), about
9 CPU minutes each on the loaded machine, and are not yet part of a CI run.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| clock_runts, pulses under 40% of the period at CLK or CLKTREE | 0 | 0 | 0 | 0 |
| clock_mid_rail, longest stay between 10% and 90% of VDD against the steady edge | ≤ 2 | 1.10 | 1.17 | 1.10 |
| div8_false_edges, DIV8 edges before CLK_OK, three starts | 0 | 0 | 0 | 0 |
| EN to CLK_OK, worst start (ns) | | 109.4 | 115.7 | 128.0 |
| gate rise-minus-fall delay (ps) | | -4.19 | +0.23 | -1.71 |

That CI run took 54 minutes on eight cores (3266 s of wall time and 322 CPU minutes) and ended
SIGNOFF OPEN on both configurations, with exit status 0. On `signoff/pelosc.toml` all 22 spec rows
passed. The model and phase-noise figures come from the model bench, whose parameters come from
block runs of the same corner and whose transient is the whole circuit with the extracted core.
The planted faults gray_shift (91 failures of the logic bench), coil_coupling (the coil's coupling
entered as 0.05, model error 17.0%, 16.9% and 17.1% at tt, ss and ff) and replica_tap (the replica's gates tapped at two sevenths of VREF,
amplitude -16.9%, -17.9% and -16.2% at tt, ss and ff) were caught. The planted fault replica_ratio
was a listed miss in that run: it moved the amplitude to +28.7% at tt and +34.5% at ff, but its larger
amplitude at ss has not settled within the 440 ns osc run (0.426% between the last windows), so
the amplitude row has no value there and signoff counts no change from pass to fail. On
`signoff/pelosc_core.toml` LVS, extraction and the layout fault passed, and two items stay open
as tool rows. DRC shows no error in the kit's KLayout deck, but Magic's full rules mark each
varactor gate under licon.16. The CI run is over its budget of about 180 CPU minutes, and the
design failures note "CI run time over its budget" records three attempts to shorten it.

The core configuration now lists the drawn core alone, and the span deck includes the other
leaves' schematics itself. `signoff run -j 2 signoff/pelosc_core.toml` on commit 18895bf ended SIGNOFF OPEN with LVS, extraction, the
layout fault and both spec items passed, and only the licon.16 tool row open. fine_span reads
2.784%, 2.161% and 3.459% at tt, ss and ff on the extracted core, and signoff notes the span
deck's 289 kit devices that are in no layout. The run took 11.8 minutes and 17.6 CPU minutes.

### Faster amplitude loop

The amplitude loop was made faster after that CI run (commit 3d077d5), and the benches that it
touches were run one at a time with `signoff sim signoff/pelosc.toml BENCH --corner C --samples 0`
on that commit, with the extracted core. These runs are not yet a whole CI run. Only three of
the ten mismatch seeds were run, at ss, and the trim, span and model benches were not run with
this loop.

| Row or figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| loop_settling, hand-over to within 0.3%, worse of first start and restart (ns) | ≤ 100 | 84.0 | 87.6 | 90.0 | startup |
| first start, restart (ns) | | 84.0, 64.8 | 87.6, 64.9 | 90.0, 76.0 | startup |
| loop_recovery, VREF step to within 0.3%, worse of the two steps (ns) | ≤ 100 | 92.7 | 70.7 | 90.0 | agc |
| step to 0.24 V, step to 0.32 V (ns) | | 92.7, 77.8 | 70.7, 64.6 | 90.0, 79.8 | agc |
| agc_stability (%) | ≤ 20 | 3.26 | 0.89 | 11.01 | agc |
| crossover from the 10% to 90% rise of the 5% steps (MHz) | | 12 | 9 | 15 | agc |
| startup, worse of the first start and the restart (ns) | ≤ 500 | 87 | 150 | 102 | startup |
| hand-over after EN rises (ns) | | 113 | 134 | 92 | startup |
| preset level of the OTA output at the hand-over (V) | | 0.947 | 1.002 | 0.881 | startup |
| idd_off_ua (µA) | | 1.44 | 1.22 | 3.10 | startup |
| amplitude (%) | ±10 | +0.66 | -0.65 | +1.83 | osc |
| duty (%) | 47 to 53 | 49.39 | 49.98 | 49.44 | osc |
| amplitude_mismatch, seeds 1 to 3 (%) | ±10 | | -3.34 to -1.87 | | osc |
| duty_mismatch, seeds 1 to 3 (%) | 47 to 53 | | 49.74 to 50.35 | | osc |
| replica_ratio fault, amplitude (%) | outside ±10 | +29.1 | +21.4 | +34.8 | osc, patched copy |
| main, count, power | | 0.9913 GHz, +0.35, 3.46 mW | | | top |
| fine_span, fine_monotonic (%) | ≥ 2, ≥ 0 | | | 3.49, 0.038 | tune |

The loop comes within 0.3% of its final amplitude at most 90 ns after it takes over from the
preset, and within 93 ns of a VREF step that leaves the amplitude 25% away from its new level.
The planted fault replica_ratio now settles inside the osc run at every corner and is caught. The
loop's two rows, loop_settling and loop_recovery, are the project's own rows in
`signoff/pelosc.toml`.

The rows that are not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

### Starts and bench lengths

Every bench starts from the specification's 1 mV tank imbalance, with the fixture's seeded tank
noise on top. The tail only conducts some 50 ns after EN rises, and an imbalance given at the
edge itself would decay with the tank's 3.8 ns before the pair had any gain. The bench fixture
therefore puts a charge of 1 mV on the tank's differential capacitance just before the tank
starts to grow, which depends on the corner: 54, 65 and 48 ns after a first enable edge at tt,
ss and ff, and 44, 50 and 41 ns after a restart, whose bias nodes are still charged. The fixture
and the startup bench's check pick the corner's delays by the supply, which tells the three
corners apart. The startup bench voids a run in which the tank swings by more than 0.5 mV before
the imbalance or by less than 0.5 mV about 10 ns after it, so a change of the enable timing
cannot silently turn the start back into a start from noise (design failures, "Imbalance given
before the pair has gain" and "Start-up imbalance given after the pair had gain").

Every bench's stop and plateau lengths are `.param` lines in `benches/lengths.spice`, which the
decks include, and which the trim bench's generator and the startup bench's imbalance check
read through `benches/lengths.py`. Shorten a bench there. With the faster amplitude loop the
amplitude comes within 0.3% of its final level about 190 ns after EN rises at tt and about 25 ns
later at ss, so the first plateaus of the agc, tune and span benches were cut by 80 ns and the
startup bench's two phases by 100 ns each. The osc bench ends at 360 ns: its two 60 ns windows
agree within 0.3% from 320 ns at ss in every mismatch sample, and the planted fault
replica_ratio, whose amplitude at ss is 21% high, needs 340 ns. The trim bench reads frequency
only, which settles within 0.1% by 150 ns, so its first plateau is 260 ns. The trim staircase
runs as two decks split at code 16, both written and run by the command bench `benches/trim.py`
through the corner's header and netlist. The first deck ends on code 16, so the step across the
major carry (codes 15 and 16, where every bit flips) is read inside one transient, and code 16 is
read in both decks as a check that they agree (code16_repeat_pct).

The CPU time of a run is the user time of `signoff sim signoff/pelosc.toml BENCH --corner tt
--samples 0` on commits f219f86 and 18895bf, whose decks differ only in the lengths named
here, with up to eight ngspice runs of other work sharing the machine's eight cores. The span time is that of its run in the core configuration's
`signoff run`, and the model, rtl and flow times are those of the CI run of commit 459fd08.

| Bench | Simulated time | Runs in CI | CPU a run at tt | CPU in CI |
|---|---|---|---|---|
| osc | 440 ns | 3 + 30 mismatch + 6 for two faults | 3.3 min | 129 min |
| tune | 1530 ns | 3 | 11.7 min | 35 min |
| trim | 1560 ns and 1460 ns, two decks at once | 3 | 14.6 min (7.3 min a deck) | 44 min |
| startup | 1001 ns | 3 | 7.4 min | 22 min |
| agc | 780 ns | 3 | 5.8 min | 17 min |
| top | 975 ns | 3 | 8.4 min | 25 min |
| standby | 2 µs, EN low | 3 | 0.4 min | 1.2 min |
| model | block runs and a 450 ns transient | 3 + 3 for its fault | 4.6 min | 28 min |
| span (core configuration) | 760 ns | 3 | 5.9 min | 18 min |
| qual | 560 ns | 3 | about 4.1 min, estimated | 12 min |
| rtl, flow | | 1 each | 1 and 3 min | 4 min |
| total | | | | about 335 min |

The planned whole run is therefore about 335 CPU minutes with the present amplitude loop,
against the budget of 180, and the osc bench's 39 runs are 129 of them. The trim decks
now stay under the 10-minute ceiling, but the tune bench's single run of 1530 ns still takes
11.7 CPU minutes on the loaded machine, over it. The qualification bench's time is estimated from its deck's
560 ns at the same rate as the other whole-circuit benches. Once the faster amplitude loop
lands, the osc bench can end near 250 ns (about 1.9 minutes a run, 73 minutes in all) and the
first plateaus of the tune, agc, startup, span and top benches can shrink by about 130 ns in
`benches/lengths.spice`. The plan then comes to about 260 CPU minutes, still above 180. The rest
of the gap lies in the osc bench's 30 mismatch runs, the tune and trim staircases' 50-cycle
plateaus and the model bench, none of which a settledness check allows to be cut.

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
| EN | input | CMOS | low switches every current off and holds CLK and DIV8 low; high starts the oscillator |
| TRIM[4:0] | input | CMOS, static | coarse trim code, 0 is the highest frequency |
| VCTRL | input | 0.3 to 1.5 V | fine tuning, on the varactors' symmetry plane |
| VREF | input | 0.30 V nominal | the differential peak amplitude is 2·VREF |
| IBIAS | input | 20 µA into the pin | bias current |
| CLK | output | CMOS | clock at the clock-tree input, low until the oscillation is valid, first pulse of full width |
| DIV8 | output | CMOS | CLK divided by 8, to the test logic, low until CLK_OK |
| CLK_OK | output | CMOS | high from the first CLK edge after qualification until EN falls |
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
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/ | the crossing corners outside CI, their runner and the table writer |
| doc/ | design review, design failures, crossing runs |
| tests/ | unit tests, cases written here, planted faults |

## Tools

`signoff` is the project's sign-off command and is needed to run `make test`. The Python scripts
need NumPy, and the tests need pytest, which `.ci/run` installs from PyPI.

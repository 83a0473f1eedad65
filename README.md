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

The figures below come from two CI runs (`.ci/run` in a fresh clone with an empty HOME, `signoff
run` of `signoff/pelosc.toml`) of the same circuit and decks. The run of commit 10429e0 gave
every figure but the trim bench's, whose two decks it stopped after 20 minutes with every core
busy, and the standby bench's, which no signoff run ran because only a goal named it; commit
8e68eaa changed nothing but those two settings. Its run gave the trim figures, and the osc, tune,
startup and agc figures of both runs agree to the last printed digit. The standby figures come from
single standby runs of the same circuit (`signoff sim ... standby --corner C`), and the span on the
drawn core at ss from a single span run; the core configuration's whole run with this circuit
was not finished when these figures were written. The run of commit 8e68eaa was still running
then, so its verdict and CPU time are given below only as far as it had come.
The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same figures for a user, with the pins, the tester
procedure, the area and the main curves. The core (pair, tail and varactors) is simulated from
its drawn layout's capacitance-only extraction in every bench, with its parallel fingers merged
again, and the other blocks from their schematics with estimated wire loads outside the core.
The corners are tt (1.8 V, 27 °C), ss (1.62 V, -40 °C, resistors and capacitors high) and ff
(1.98 V, 85 °C, low). Mismatch figures span 10 fixed seeds at each corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| fine_span (%) | ≥ 2 | 2.78 | 2.15 | 3.49 | tune |
| fine_span on the drawn core (%), core configuration | ≥ 2 | not run | 2.16 | not run | span, single run at ss |
| fine_monotonic (%) | ≥ 0 | 0.079 | 0.012 | 0.038 | tune |
| resolution of the repeated point (%) | | 0.00011 | 0.00018 | 0.00025 | tune |
| coarse_step, the largest step, across codes 15 and 16 (%) | ≤ 1 | 0.67 | 0.71 | 0.64 | trim |
| least significant step, codes 2k to 2k+1 (%) | | 0.42 to 0.59 | 0.46 to 0.64 | 0.38 to 0.51 | trim |
| reach_low, code 31 at 1.5 V (GHz) | ≤ 1 | 0.910 | 0.863 | 0.960 | trim |
| reach_high, code 0 at 0.3 V (GHz) | ≥ 1 | 1.106 | 1.051 | 1.166 | trim |
| amplitude (%) | ±10 | +0.65 | -0.67 | +1.83 | osc |
| amplitude_mismatch, 10 seeds (%) | ±10 | -2.1 to +5.6 | -3.4 to +4.0 | -1.0 to +6.9 | osc |
| duty, with the clock gate in the path (%) | 47 to 53 | 50.54 | 48.88 | 50.55 | osc |
| duty_mismatch, 10 seeds (%) | 47 to 53 | 50.18 to 51.03 | 48.27 to 49.22 | 50.13 to 51.14 | osc |
| cm_dip_mv, common-mode dip at the line minima (mV) | | 1.63 | 1.86 | 1.43 | osc |
| startup, worse of the first start and the restart (ns) | ≤ 500 | 84 | 150 | 102 | startup |
| first start, restart after EN off for 100 ns (ns) | | 84, 68 | 150, 141 | 97, 102 | startup |
| loop_settling, hand-over to within 0.3%, worse of the two starts (ns) | ≤ 100 | 82.1 | 81.4 | 89.8 | startup |
| first start, restart (ns) | | 82.1, 66.1 | 81.4, 63.2 | 89.8, 76.0 | startup |
| tank about 10 ns after the 1 mV imbalance, first start and restart (mV) | | 5.12, 72.8 | 9.65, 22.6 | 19.3, 164 | startup |
| hand-over after EN rises (ns) | | 113 | 134 | 92 | startup |
| preset level of the OTA output at the hand-over (V) | | 0.947 | 1.002 | 0.879 | startup |
| idd_off_ua, supply current 70 to 100 ns after EN falls (µA) | | 1.46 | 1.19 | 3.38 | startup |
| standby.idd_ua, supply current after 1.5 µs with EN low (µA) | | 0.0062 | 0.00041 | 1.6 | standby |
| agc_stability (%) | ≤ 20 | 3.35 | 0.90 | 10.65 | agc |
| loop_recovery, VREF step that leaves the loop 25% off, to within 0.3% (ns) | ≤ 100 | 91.0 | 69.4 | 89.5 | agc |
| main_typical, main (GHz) | 0.9 to 1.1 | 0.9913 | 0.9472 | 1.0362 | top |
| count (counts) | ±1 | +0.35 | +0.11 | +0.55 | top |
| power (mW) | ≤ 8 at tt | 3.77 | 3.11 | 5.11 | top |
| clock_runts, pulses under 40% of the period at CLK or after the clock-tree buffer | 0 | 0 | 0 | 0 | qual |
| clock_mid_rail, longest stay between 10% and 90% of VDD against the steady edge | ≤ 2 | 1.06 | 1.12 | 1.02 | qual |
| div8_false_edges, DIV8 edges before CLK_OK, three starts | 0 | 0 | 0 | 0 | qual |
| EN to CLK_OK, worst of the three starts (ns) | | 81.7 | 96.5 | 71.7 | qual |
| gate rise-minus-fall delay (ps) | | -3.80 | +1.41 | -1.71 | qual |
| model_agreement, model against the transistors at code 10, Vctrl 0.7 V (%) | ≤ 1 | 0.30 | 0.26 | 0.28 | model |
| phase_noise at 1 MHz, model estimate (dBc/Hz) | ≤ -112 at the worst corner | -124.1 | -125.6 | -122.9 | model |
| model amplitude error from the offsets of 10 seeds (%) | | -2.73 to +2.09 | -2.62 to +2.00 | -2.75 to +2.10 | model |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0, 0 | | | rtl |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 2.268 ns, 0.195 ns | | | flow |
| crossing_slack_ns, the Gray bits and the gate across the clocks, slow corner (ns) | | 5.433 | | | flow |

The qualification rows come from the qual bench, which runs EN through a first start, a restart
after 100 ns low and a restart after a 20 ns EN-low pulse, and counts at the clock-tree input and
after its buffer. The duty rows hold with the gate in the clock path: the converter's n devices
were widened for the gate's load (design failures, "Duty cycle moved by the pass gate's load"),
and the gate's own rise-minus-fall delay stays within a few picoseconds. idd_off_ua is the mean
over the last 30 ns of the 100 ns during which EN is low, while the trim bank's off-state nodes
still recover; the standby bench gives the leakage alone, with EN low for 2 µs from an operating
point found with EN low. At ff the clock qualification's 345 devices add to it, so it is now
1.58 µA there, against 0.71 µA before.

The drawn core measures 75.15 × 57.02 µm (4285 µm², from LVS), and its own wiring adds 71.7 fF to
TANKP and 70.9 fF to TANKN. The core configuration lists the drawn core alone, and the span deck
includes the other leaves' schematics itself. Its DRC reports no error in the kit's KLayout deck,
and Magic's full rules mark each varactor gate under licon.16, which stays on the pending list as
a fault of the rule deck. LVS matches, and the planted layout fault is caught by LVS.

The run of commit 10429e0 ended its spec check with 24 of 27 rows passed: the three trim rows
gave no value after the 20-minute time-out, and the goal on the standby current had no figure.
Every qualification, loop, duty, amplitude, start-up, frequency, count, power, model and logic
row passed at every corner where it applies. The run was ended during its fault runs, so that
the repaired commit's run could start, and so its faults and the core configuration gave no
verdict. In the run of commit 8e68eaa the spec check passed all 28 rows at every
corner, the trim and standby rows among them (5137 s), but the goals check failed: the goal named
the figure standby.idd_ua, while that run names its figures by row (spec.standby_current). The
goal was removed afterwards, since the row records the same figure, and that change has had no
CI run. That run then ended SIGNOFF FAIL on `signoff/pelosc.toml`
after 99 minutes: the planted faults gray_shift, replica_ratio and coil_coupling were caught, but
replica_tap gave no value at ss, where its amplitude had not settled within the osc bench's
360 ns (0.399% between the last windows), and it is now a listed miss on the pending list. The
core configuration did not run, because make stops at the first failed configuration. With the previous
circuit the core configuration ended SIGNOFF OPEN on the licon.16 row alone (commit 18895bf), and
the planted fault replica_ratio settled and was caught at ss in a single osc run of the patched
copy (+21.4% at 440 ns, settled from 340 ns).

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

The CPU time of a run below is the user time of `signoff sim signoff/pelosc.toml BENCH --corner
C --samples 0` on commits edffba4 to bdd306a, whose decks differ from the CI run's only in the
osc bench's stop (340 ns there), with 8 to 11 ngspice runs sharing the machine's eight cores; the
model time is the one that the model bench itself printed in the CI run. The times grew against
earlier runs for two reasons: the clock qualification adds 345 devices to a whole circuit of
about 700 elements, which ngspice evaluates at every time point whether they switch or not (design
failures, "Count clock running after qualification"), and a run's CPU time grows when every core
is busy.

| Bench | Simulated time | Runs in CI | CPU a run |
|---|---|---|---|
| osc | 360 ns | 3 + 30 mismatch + 6 for two faults | 5.8 min at tt (340 ns) |
| tune | 1450 ns | 3 | 22.4 min at tt |
| trim | 1560 ns and 1460 ns, two decks at once | 3 | 28.7 min at tt (14.4 min a deck) |
| startup | 801 ns | 3 | 14.2 min at tt |
| agc | 700 ns | 3 | 15.9 min at ss |
| top | 975 ns | 3 | 14.8 min at tt |
| standby | 2 µs, EN low | 3 | 0.8 min at tt |
| qual | 560 ns | 3 | 8.2 min at tt |
| model | block runs and a 450 ns transient | 3 + 3 for its fault | 9.5 min at tt |
| span (core configuration) | 680 ns | 3 | 10.4 min at ss |
| rtl, flow | | 1 each | about 1 and 3 min |

The whole run is planned at 180 CPU minutes, and is far from it. The run of commit 8e68eaa took 710 CPU minutes
(user 708.3 and system 2.2 minutes) and 99 minutes on eight cores without the core configuration, against 322 CPU minutes for the
whole run of commit 459fd08. The clock qualification's devices cost more than the shorter benches
saved, and every run's CPU time grows when all cores are busy. ci_cpu_time stays on the pending
list (design failures, "CI run time over its budget" and "CI run time with the faster loop").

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

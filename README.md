# pelosc

pelosc is a 1 GHz LC clock oscillator, hard IP for a SKY130 microcontroller. An NMOS
cross-coupled pair sustains a tank made of a 10 nH centre-tapped coil, fixed MIM, a 5-bit MIM trim
bank and 16 back-to-back varactor units. The varactors' control nodes join on the tank's symmetry
plane, where the differential signal sees a virtual ground, so Vctrl is fed directly with no
choke, and the tuning follows Δf/f = -½·ΔCv/(C + Cv). A peak detector against a matched replica
regulates the amplitude through a five-transistor OTA that sets the pfet_01v8 tail. A CML-to-CMOS
converter drives the clock-tree input, and a TSPC divide-by-8 feeds a test-mode counter that
reports the frequency to the tester over a serial pin.

```
   EN --> [agc: OTA -> degenerated V-to-I -> tail mirror] <-- [amp_det: detector | replica] <-- VREF
           |  TAILG                                              ^ AC-coupled taps
        [core: pfet_01v8 tail] -- CT -- [coil 10 nH, Q 12]       |
        [core: NMOS pair, 16 varactor units] <-- VCTRL    TANKP / TANKN ------+
        [tank_caps: fixed MIM, 5-bit bank, CT decoupling] <-- TRIM[4:0]       |
        [bias] <-- IBIAS                                                [cml2cmos] --> CLK (clock-tree input)
                                                                              |
                                                                          [div8 TSPC]
                                                                              | f0/8
   TCK, RST_N, TEST_EN, START, GATE_SEL[2:0] --------------------------> [freq_meter] --> SO, READY
```

## Results

All figures below come from one `signoff run signoff/pelosc.toml` of this revision (`make test`
in a fresh clone) on the schematic. CPU is the time of one run of the bench, measured with eight
runs sharing eight cores. The corners are tt (1.8 V, 27 °C), ss (1.62 V, -40 °C, resistors and
capacitors high) and ff (1.98 V, 85 °C, low). The specification asks for the tune and trim rows on
the extracted core, which is not drawn yet, so these figures are from the schematic.

| Row | Limit | tt | ss | ff | Bench | CPU a run |
|---|---|---|---|---|---|---|
| fine_span (%) | ≥ 2 | 2.83 | 2.18 | 3.55 | tune | 7.8 min |
| fine_monotonic (%) | ≥ 0 | 0.083 | 0.014 | 0.038 | tune | |
| resolution of the repeated point (%) | | 0.0001 | 0.0002 | 0.0001 | tune | |
| coarse_step (%) | ≤ 1 | 0.67 | 0.71 | 0.65 | trim | 8.8 min |
| reach_low, code 31 at 1.5 V (GHz) | ≤ 1 | 0.916 | 0.869 | 0.968 | trim | |
| reach_high, code 0 at 0.3 V (GHz) | ≥ 1 | 1.118 | 1.062 | 1.180 | trim | |
| amplitude (%) | ±10 | +0.86 | +2.51 | +0.01 | osc | 2.0 min |
| amplitude_mismatch, 10 seeds (%) | ±10 | -2.1 to +4.5 | -0.2 to +5.8 | -3.1 to +3.9 | osc | |
| duty (%) | 47 to 53 | 49.39 | 49.95 | 49.43 | osc | |
| duty_mismatch, 10 seeds (%) | 47 to 53 | 48.97 to 49.76 | 49.20 to 50.38 | 48.97 to 49.88 | osc | |
| cm_dip_mv, common-mode dip at the line minima (mV) | | 1.55 | 1.83 | 1.33 | osc | |
| startup (ns) | ≤ 500 | 92 | 105 | 141 | startup | 3.7 min |
| preset level of the OTA output (V) | | 0.916 | 0.977 | 0.858 | startup | |
| agc_stability (%) | ≤ 20 | 1.07 | 0.96 | voided, pending | agc | 3.8 min |
| main_typical, main (GHz) | 0.9 to 1.1 | 0.9999 | 0.9546 | 1.0459 | top | 5.9 min |
| count (counts) | ±1 | +0.005 | -0.183 | +0.164 | top | |
| power (mW) | ≤ 8 at tt | 3.40 | 2.91 | 4.55 | top | |
| logic_bench, logic_reset | 0 | 0, 0 | | | rtl | 1 s |
| flow_routed, flow_setup, flow_hold | 0, ≥ 0, ≥ 0 | 0, 2.268 ns, 0.195 ns | | | flow | 1.9 min |
| model_agreement, phase_noise | ≤ 1%, ≤ -112 dBc/Hz | not built, pending | | | model | |

The whole run, with the two planted faults, took about 165 CPU minutes and 27 minutes on eight
cores, and ended SIGNOFF OPEN with every failing row on the pending list.

Every figure above comes from the schematic (transistors with the kit's models, estimated wire
loads) unless its row says otherwise. No figure comes from the model or an extracted layout yet.
The rows that are not met, and the parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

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
| CLK | output | CMOS | clock at the clock-tree input |
| DIV8 | output | CMOS | CLK divided by 8, to the test logic |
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
| benches/ | ngspice decks, their figures (`post.py`, `measure.py`) and the gm/ID sweep |
| rtl/, tb/ | the test-mode logic, its benches and the d_cosim wrapper |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script |
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/ | the crossing corners outside CI, their runner and the table writer |
| doc/ | design review, design failures, crossing runs |
| tests/ | unit tests, cases written here, planted faults |

## Tools

`signoff` is the project's sign-off command and is needed to run `make test`. The Python scripts
need NumPy, and the tests need pytest, which `.ci/run` installs from PyPI.

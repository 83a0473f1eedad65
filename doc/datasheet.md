# pelosc datasheet

pelosc is a 1 GHz LC clock oscillator for a SKY130 microcontroller. It delivers a CMOS clock at the input of your clock tree, with its differential amplitude regulated to twice the reference you apply and a duty cycle near 50% at every corner. A 5-bit capacitor bank covers the process spread, and a varactor input fine-tunes the frequency by at least 2%. A test mode counts the divided clock over a gate of tester clock cycles and shifts the count out, so a production tester can measure and trim the frequency with a digital tester clock alone.

The tank is a 10 nH centre-tapped coil with a Q of 12, which is part of the IP's top level and sits beside the drawn core, fixed MIM, the trim bank and 16 back-to-back varactor units whose control nodes sit on the tank's symmetry plane. An NMOS cross-coupled pair sustains the oscillation, fed at the coil's centre tap by a pfet_01v8 tail. A peak detector compares the tank swing with a matched replica and a five-transistor OTA sets the tail current. A CML-to-CMOS converter drives the clock tree, and a TSPC divide-by-8 feeds the test logic.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog blocks and the logic |
| EN | input | CMOS | high runs the oscillator; low turns every current off and holds CLK low |
| TRIM[4:0] | input | CMOS, static | coarse trim code, code 0 gives the highest frequency |
| VCTRL | input | 0.3 to 1.5 V | fine tuning, a higher voltage gives a lower frequency |
| VREF | input | 0.30 V nominal | amplitude reference, the differential peak amplitude is 2·VREF |
| IBIAS | input | 20 µA into the pin | bias current |
| CLK | output | CMOS | clock at the clock-tree input (a clkbuf_16 in the benches), low until the oscillation is qualified and first pulse of full width, for an EN rise with VDD in range |
| CLK_OK | output | CMOS | high from the first qualified CLK edge until EN falls, for an EN rise with VDD in range |
| DIV8 | output | CMOS | CLK divided by 8, to the test logic, low until CLK_OK rises |
| TCK | input | CMOS, 50 MHz | tester clock |
| RST_N | input | CMOS | asynchronous reset of the test logic, active low |
| TEST_EN | input | CMOS | enables the test logic |
| START | input | CMOS | a rising edge starts one measurement |
| GATE_SEL[2:0] | input | CMOS | gate of 16·2^GATE_SEL TCK cycles (codes 6 and 7 both give 1024) |
| SO, READY | output | CMOS | count, MSB first, one bit per TCK while READY is high |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 °C |
| bias current | 20 µA from a source of 10 MΩ or more |
| VREF | 0.30 V through 1 kΩ, as in the benches |
| VCTRL | 0.3 to 1.5 V |
| tester clock | 50 MHz |

The VREF pin draws a steady current into the replica's gate divider to VSS, 0.95 µA at tt, 0.89 µA at ss and 1.05 µA at ff. These are the drops across the benches' 1 kΩ over the last 100 ns of the osc bench in the CI run of commit a9fdd4b (schematic detector, extracted core). The amplitude is regulated to twice the pin's voltage, so each 10 kΩ of source impedance, such as a low-power resistive divider, lowers the amplitude by 3.0 to 3.5%.

## Performance

The figures below come from the CI run of commit a9fdd4b (`signoff run signoff/pelosc.toml`). Every bench starts from the specification's 1 mV tank imbalance, given 14 ns after a first enable edge and 10 ns after a restart, when the pair has gain, with seeded tank noise on top. The core (pair, tail, mirror diode and varactors) is simulated from the capacitance-only extraction of its drawn layout in every bench, and the other blocks from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 °C), ss (1.62 V, -40 °C, resistors and capacitors high) and ff (1.98 V, 85 °C, resistors and capacitors low). Mismatch figures span 10 fixed seeds at each corner.

| Parameter | Condition | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| frequency (GHz) | code 16, VCTRL 0.9 V | 0.9 to 1.1 at tt | 0.9913 | 0.9472 | 1.0362 | top bench |
| fine span (%) | code 31, VCTRL 0.3 to 1.5 V | ≥ 2 | 2.78 | 2.15 | 3.49 | tune bench, extracted core |
| fine tuning, worst step against the trend (%) | code 31, 0.2 V steps | monotonic | 0.079 | 0.012 | 0.038 | tune bench, extracted core |
| coarse step, largest (%) | across codes 15 and 16, where every bit flips, VCTRL 0.9 V | ≤ half the span | 0.67 | 0.71 | 0.64 | trim bench, extracted core |
| coarse step, least significant bit (%) | codes 2k to 2k+1, VCTRL 0.9 V | | 0.42 to 0.59 | 0.46 to 0.64 | 0.38 to 0.51 | trim bench, extracted core |
| lowest frequency (GHz) | code 31, VCTRL 1.5 V | ≤ 1 | 0.910 | 0.863 | 0.960 | trim bench, extracted core |
| highest frequency (GHz) | code 0, VCTRL 0.3 V | ≥ 1 | 1.106 | 1.051 | 1.166 | trim bench, extracted core |
| amplitude error (%) | against 2·VREF, untrimmed | ±10 | +0.61 | -0.71 | +1.78 | osc bench |
| amplitude error under mismatch (%) | 10 seeds | ±10 | -2.3 to +2.6 | -3.5 to +1.2 | -1.2 to +3.8 | osc bench |
| duty cycle (%) | at the clock-tree input | 47 to 53 | 50.18 | 50.52 | 49.91 | osc bench |
| duty cycle under mismatch (%) | 10 seeds | 47 to 53 | 49.73 to 50.90 | 49.82 to 51.13 | 49.44 to 50.67 | osc bench |
| start-up (ns) | from EN with a 1 mV tank imbalance to within 10% of the final amplitude, worse of first start and restart | ≤ 500 | 44 | 130 | 115 | startup bench |
| tail release (ns) | from EN to half the settled tail current, worse of first start and restart | ≤ 20 | 8.0 | 9.6 | 7.6 | startup bench |
| loop settling (ns) | from the loop's hand-over to within 0.3% of the final amplitude, worse of first start and restart | ≤ 100 | 97.0 | 98.9 | 94.2 | startup bench |
| amplitude loop overshoot (%) | VREF steps of ±5% | ≤ 20 | 3.46 | 0.74 | 10.55 | agc bench |
| loop recovery (ns) | VREF step that leaves the amplitude 25% off, to within 0.3% | ≤ 100 | 90.5 | 70.1 | 90.5 | agc bench |
| EN to CLK_OK (ns) | worst of a first start, a restart after 100 ns low and one after a 20 ns EN-low pulse | | 38.7 | 50.6 | 37.6 | startup bench |
| CLK runts, false DIV8 edges, DIV8 runts | from EN through CLK_OK to EN's fall, three starts, DIV8 pulses that end before EN falls | 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | startup bench |
| count error (counts) | 16-cycle gate, against the count implied by the period | ±1 | +0.35 | +0.11 | -0.45 | top bench |
| power (mW) | regulated, code 16 | ≤ 8 at tt | 3.74 | 3.10 | 4.97 | top bench |
| supply current with EN low (µA) | last 30 ns of 100 ns with EN low | | 1.51 | 1.38 | 2.92 | startup bench |
| standby current (µA) | EN low, last 0.5 µs of 2 µs | ≤ 2 | 0.0055 | 0.00024 | 1.24 | standby bench |

At the crossing where the duty cycle is closest to its limits, ss transistors at 1.62 V and -40 °C with resistors and capacitors low (1.06 GHz at code 16), the duty cycle at the clock-tree input is 49.59%, and 48.67 to 50.19% over 10 seeds (`signoff/pelosc_crossing.toml`, same CI run, extracted core).

The supply current 100 ns after EN falls still holds the recovery of the trim bank's off-state nodes, which settle over about a microsecond. The standby current is the leakage alone, with EN held low for 2 µs.

The osc, startup and top benches were also run once at six crossings of the supply, temperature and passive ranges (design document "Crossing runs", commit 2ec4052, schematic with the extracted core). The duty cycle at the clock-tree input lay between 49.25% and 50.49%, the amplitude error between -0.48% and +2.64%, and the count error between -0.42 and +0.77 counts. The tail was released within 12.8 ns of EN at every crossing, and the clock gave no runt at any start that the bench could judge. At ff with 1.98 V, -40 °C and low passives the loop settled 103.0 ns after its hand-over, over the 100 ns that it meets at the three corners, and at ff with 1.98 V, 85 °C and high passives the amplitude had not settled within 0.3% by 320 ns after EN. Both stay open on the pending list, with the case at ss, 1.98 V and -40 °C that is described under "Using the oscillator".

## Model and phase noise

A Python model (`model/pelosc_model.py`) gives the frequency against VCTRL and trim code, the amplitude and duty errors from offsets, and the phase noise. Its parameters come from block simulations of the same corner: the varactors' large-signal capacitance under the regulated swing, the tank capacitance from an .ac of the top level's tank nets less the varactors' small-signal part, and the offsets from operating points with the kit's mismatch. The coil's 10 nH and Q of 12 are the specification's. The figures below come from the model bench in the CI run of commit a9fdd4b.

| Parameter | Condition | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| model frequency (GHz) | code 10, VCTRL 0.7 V | | 1.0325 | 0.9836 | 1.0806 | model |
| transistor frequency (GHz) | same point, 450 ns transient | | 1.0357 | 0.9861 | 1.0836 | extracted core, other blocks schematic |
| model error (%) | magnitude | ≤ 1 | 0.30 | 0.26 | 0.28 | model against transistors |
| phase noise at 1 MHz (dBc/Hz) | code 16, VCTRL 0.9 V | ≤ -112 at the worst corner | -124.1 | -125.6 | -122.9 | model, estimate |
| noise factor F | .noise at the operating point | | 5.9 | 6.3 | 5.5 | model |
| amplitude error from offsets (%) | 10 seeds | | -1.41 to +2.22 | -1.33 to +2.27 | -1.42 to +2.19 | model |
| duty cycle from offsets (%) | 10 seeds | | 49.39 to 50.93 | 49.41 to 50.99 | 49.39 to 50.86 | model |

The phase noise is an estimate from Leeson's equation with the noise factor taken from a .noise run at the DC operating point, because ngspice has no periodic noise analysis. It leaves out the FM noise of VCTRL and of the amplitude loop, and VREF sets the amplitude inside the loop's bandwidth while the frequency moves with the amplitude, so it holds for quiet VCTRL and VREF sources only. The model's amplitude spread from offsets is also narrower than the transistors' at some corners. Both stay open on the pending list (design review, R26 and R27). The estimate's worst corner is ff at -122.9 dBc/Hz, which meets the -118 dBc/Hz stretch target too.

At a point that the bench does not compare (ss, code 31, VCTRL 1.5 V) the model gives 0.8632 GHz and a whole-circuit transient 0.8640 GHz, an error of -0.10% (`model/bench.py --code 31 --vctrl 1.5` in the run folder of a single ss model bench run, `signoff sim signoff/pelosc.toml model --corner ss`, at commit 969dc7f, before the clock qualification). The trim bench reads 0.863 GHz at the same point.

## Area

| Part | Area | Source |
|---|---|---|
| drawn core (pair, tail row, varactor array, guard rings) | 75.15 × 57.02 µm, 4285 µm² | layout, from LVS |
| other blocks, not drawn (MIM 11,600 µm² of plates, bias, detector, loop, converter, divider) | about 20,000 µm² | estimate from the schematics' MIM plates and device areas |
| coil, 10 nH differential, 5 turns | about 300 × 300 µm, 90,000 µm² | estimate from the modified Wheeler expression (Mohan et al., "Simple accurate expressions for planar spiral inductances") |
| whole IP with the coil, without a keep-out around the coil | about 0.12 mm² | estimate |

The MIM plates of the trim bank, the centre-tap decoupling and the loop can be placed over the transistors of the same blocks, so the estimate for the other blocks counts their plates with 30% spacing and their devices with wells and guard rings.

## Using the oscillator

Apply VDD, IBIAS and VREF, set TRIM and VCTRL, and raise EN. Raise EN only once VDD is within its range. With EN already high while VDD ramps up, the first CLK pulses can be short. A one-shot boost from the EN edge pulls the bias line and precharges the loop's output, so the tail conducts within 10 ns of EN (8.0, 9.6 and 7.6 ns at tt, ss and ff, 12.8 ns at most at the crossings), and draws nothing once it ends. The loop's output is preset from a replica of the V-to-I stage, the oscillation grows under the preset, and the loop takes over 78 to 115 ns after EN rises. The amplitude comes within 10% of its final value 44 to 130 ns after EN rises, and within 0.3% at most 100 ns after the loop takes over (98.9 ns at ss). CLK is held low while EN is low, and a restart after EN has been low for 100 ns takes 27 to 121 ns. These start-up times come from the startup bench in the CI run of commit a9fdd4b, from the specification's 1 mV imbalance.

CLK stays low after EN rises until the converter has run 13 (tt, ff) to 16 (ss) whole cycles, counted as charge steps on a capacitor from a hysteretic squarer, and it is then passed through a gate that opens in a low phase, so the first CLK pulse has full width. CLK_OK rises with that first edge, 38.7 ns (tt), 50.6 ns (ss) and 37.6 ns (ff) after EN rises in the worst of a first start, a restart after 100 ns low and a restart after a 20 ns EN-low pulse (startup bench, CI run of commit a9fdd4b). No CLK pulse shorter than 40% of the period, no false DIV8 edge and no DIV8 pulse shorter than 40% of its period came at any corner, counting the DIV8 pulses that end before EN falls, and the clock-tree input never stayed between 10% and 90% of VDD for more than 1.09 times its steady edge. DIV8 stays low until CLK_OK rises, and its first edge follows CLK_OK by about three CLK periods. When EN falls, the gate closes by itself within two converter cycles and CLK_OK falls, so the last CLK pulse has full width as well. DIV8's last pulse can be cut short when EN falls, because the divider's hold acts whatever its phase. A restart after a short EN-low pulse is qualified anew, because EN low clears the cycle count whatever the tank still holds, and EN falling during the count gives no CLK, CLK_OK or DIV8 edge. If EN falls within about a nanosecond of the count's end, the gate can still open after EN has fallen: at ss with 1.98 V and -40 °C it then passed one CLK pulse of full width, and CLK_OK was high for 0.64 ns (crossing runs of commits e8524a7 and 2ec4052). This case is open on the pending list. You can take CLK_OK as the release of the clock domain that CLK feeds.

A higher VCTRL lowers the frequency. The trim code adds capacitance in binary steps, code 0 giving the highest frequency. The least significant bit moves f0 by 0.38 to 0.64%, and the largest step, across the major carry between codes 15 and 16, is 0.64 to 0.71%. Because a coarse step is at most half the fine span, every frequency between the lowest and the highest can be reached with VCTRL inside its range.

## Tester procedure

The test logic runs from TCK. It counts the rising edges of f0/8 during a gate of 16·2^GATE_SEL TCK cycles and shifts the 12-bit count out on SO. The count is within ±1 of f0·T_gate/8.

1. Hold RST_N low for at least one TCK cycle, then release it. Keep START low.
2. Raise TEST_EN and set GATE_SEL. TEST_EN passes through two flip-flops, so wait at least three TCK cycles. GATE_SEL is read when the measurement starts and must stay stable until READY has fallen.
3. Raise START. A rising edge is sampled on TCK and synchronised by two flip-flops, and the gate opens three TCK cycles after the first rising TCK edge that sees START high. START may stay high: a further measurement needs START to fall and rise again after READY has fallen, and a START edge during a measurement is ignored.
4. The gate stays open for exactly N = 16·2^GATE_SEL TCK cycles. Six TCK cycles after it closes, READY rises with the count's MSB on SO.
5. Sample SO on each falling edge of TCK while READY is high. SO changes on the rising edges, and READY is high for exactly 12 TCK cycles, MSB first.
6. Convert the count to frequency: f0 = 8 · count · f_TCK / N.

READY is timed from TCK alone, so a stopped oscillator reads 0 instead of hanging the tester. The count stops at 4095.

| GATE_SEL | N (TCK cycles) | Gate at 50 MHz | Count at 1 GHz | Resolution (MHz) | Resolution (% of 1 GHz) | Time from START to READY low |
|---|---|---|---|---|---|---|
| 0 | 16 | 0.32 µs | 40 | 25.0 | 2.5 | 0.76 µs |
| 1 | 32 | 0.64 µs | 80 | 12.5 | 1.25 | 1.08 µs |
| 2 | 64 | 1.28 µs | 160 | 6.25 | 0.63 | 1.72 µs |
| 3 | 128 | 2.56 µs | 320 | 3.13 | 0.31 | 3.00 µs |
| 4 | 256 | 5.12 µs | 640 | 1.56 | 0.16 | 5.56 µs |
| 5 | 512 | 10.24 µs | 1280 | 0.78 | 0.078 | 10.68 µs |
| 6, 7 | 1024 | 20.48 µs | 2560 | 0.39 | 0.039 | 20.92 µs |

The time from START to READY low is at most N + 22 TCK cycles: up to one until START is sampled, two to synchronise it, one to arm the gate, N of gate, six to settle the count and twelve to shift it out. With a 1024-cycle gate the count stays below 4095 up to 1.6 GHz.

### Trimming by hand

A coarse step is at most 0.71% of f0, so use GATE_SEL 5 or 6, whose resolution is well below half a step. Setting a bit of TRIM lowers the frequency.

1. Set VCTRL to 0.9 V, the middle of its range, and TRIM to 0.
2. For each bit from TRIM[4] down to TRIM[0], set the bit and measure f0. If f0 is now below the target, clear the bit again.
3. The code now gives the lowest frequency that is still at or above the target, or code 31 if every code lies above it. Unless the code is 31, measure the next code up as well, and keep whichever of the two lies nearer the target.
4. Leave the remaining error to VCTRL, which covers at least 2% of f0.

The search reaches every code from 0 to 31 in at most six measurements, about 130 µs with GATE_SEL 6.

The whole-circuit bench runs the logic in ngspice through d_cosim with a 16-cycle gate, and reads the count as step 5 describes.

## Plots

`make plots RUN="FOLDERS" RUN_NAME="..."` draws the curves below from the run folders of `signoff run` or of single `signoff sim --out` runs. The curves below come from the CI run of commit a9fdd4b (the tune, trim and startup benches, and the model's curves from its model bench), with the extracted core and the other blocks as schematics.

Frequency against VCTRL at code 31. The points are the tune bench's plateaus, and the lines the model:

![Frequency against VCTRL](pelosc_tune.png)

Frequency against trim code at VCTRL 0.9 V, with the reach points at code 0 (0.3 V) and code 31 (1.5 V):

![Frequency against trim code](pelosc_trim.png)

Start-up envelope with EN raised at 1 ns, lowered at 321 ns, raised again at 421 ns and lowered at 741 ns, from the 1 mV imbalance; the startup bench's two later starts, short EN pulses for the clock qualification, are not drawn:

![Start-up envelope](pelosc_startup.png)

The drawn core, from its GDS (`make plot`):

![Drawn core](pelosc_core.png)

Design review
=============

The plan of pelosc was reviewed by reading before any design work, again by a second
reading of the plan and the specification, a third time once the core was drawn and the
whole circuit had been run over corners and mismatch, and a fourth time once the clock
qualification had landed and CI had been timed (R38 to R46). Each finding below was worked as a concrete case,
and the design carries its fix. The last column names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The tank common mode dips by 35 to 100 mV at each differential peak, which is when the
       AC-coupled detector samples its minimum. The replica sees no dip, so the amplitude
       settles 12% to 23% low at tt, code 16.
     - serious
     - About 5 pF of MIM from the centre tap to VSS holds the common mode. The residual has a
       budget of 6 mV (±2% of amplitude).
     - The osc bench prints cm_dip_mv at every corner. The first core transient's dip at codes
       0, 16 and 31 is recorded in the design failures.
   * - R2
     - A run of a few tens of ns reads only part of a mismatch-induced amplitude error while
       the loop is still settling, so a +12% sample can read +5% and pass.
     - serious
     - The loop crosses over at 4 to 10 MHz (time constant at most 40 ns), runs last at least
       five time constants after the last disturbance, and a steady-state figure is voided
       unless two consecutive windows agree within 0.3%.
     - The settledness check in the osc, tune, trim, startup and agc figures, and the unit test
       that feeds it an unsettled record (tests/test_post.py).
   * - R3
     - A fixed start-up preset that gives 2.5 times the regulated current at ss lies 0.55 V
       above regulation at ff, 1.98 V, 85 °C, and the OTA slews back in 0.7 to 1.4 µs.
     - serious
     - The OTA output is preset from a replica of the degenerated V-to-I device carrying 2.5
       times its reference current, so the preset tracks the corner.
     - The startup row at every corner, and the preset level (preset_v) that the startup bench
       prints at tt, ss and ff.
   * - R4
     - With the divided clock stopped, the gate never closes in the clock's own domain, READY
       never rises and the tester reads nothing. A count mixing two runs could be delivered.
     - serious
     - START clears the counter asynchronously while the gate is closed, READY is timed from
       TCK alone, and the Gray count is sampled through two flip-flops.
     - The logic bench's cases with a clock stopped from reset, stopped after an earlier run,
       and stopped mid-gate, each of which must read its true count.
   * - R5
     - A signed overshoot of a well-damped loop is noise around zero, and a start-up time taken
       at the first entry into the band passes a loop that never settles.
     - serious
     - overshoot_pct is 100·max(0, excursion past the final level)/step, voided unless the step
       is within ±20% of the expected one. The start-up time is the last exit from the ±10%
       band around a settled final amplitude.
     - Unit tests of both measures with overdamped, ringing and wrongly sized steps in both
       directions (tests/test_measure.py).
   * - R6
     - The bench table summed to nearly the whole CI budget before the planted faults, the
       drawn core's configuration and model loading were counted.
     - serious
     - The budget is restated with real run lengths, the mismatch rows take 10 samples at each
       corner, and faults aim at short benches.
     - The CPU time of each bench in the results table of the README.
   * - R7
     - At ss, code 31, Vctrl 0.3 to 0.7 V lies on the varactor's flat plateau, where true steps
       are smaller than the frequency error of the integrator, so a change of time step can
       print a false reversal.
     - serious
     - One transient with a Vctrl staircase at a fixed time step, plateaus averaged over at
       least 50 cycles, and a repeated point.
     - The tune bench prints resolution_pct beside monotonic_pct.
   * - R8
     - A five-transistor OTA balances 0.5 to 0.65 V away from the V-to-I gate, which costs
       2.4%/A0 of amplitude, and at ff its output had 50 mV of headroom.
     - minor
     - A degenerated V-to-I device lifts its gate into the OTA's range, and the OTA keeps
       48 dB at every corner.
     - The amplitude row at every corner.
   * - R9
     - With 1 mV of hold ripple the detector puts a pole near 9.5 MHz, which takes the phase
       margin under 60° at a 4 MHz crossover.
     - minor
     - About 3 mV of ripple moves the pole to 29 MHz or more.
     - The agc_stability row at every corner.
   * - R10
     - The duty-cycle budget left out the converter mirror's current mismatch and the
       inverter's threshold mismatch, and had no margin left.
     - minor
     - The inverter is AC coupled and biased at its own threshold, and random terms add in
       quadrature (2.3% against ±3%).
     - The duty and duty_mismatch rows at every corner.
   * - R11
     - The tank table's varactor figures disagreed with the kit's C-V curve.
     - minor
     - The table is restated and the array is sized for the span at ss.
     - The fine_span row at every corner.
   * - S1
     - A driven inverter with a feedback resistor is biased at the average of its own output,
       not at its threshold. At ss, 1.62 V, -40 °C the duty cycle would settle near 45%, and
       a coupling time constant of hundreds of ns would hide it in a 250 ns run.
     - serious
     - The driven inverter's bias resistor is fed from a matched inverter whose output is tied
       to its input, and the coupling time constant is short against the osc run.
     - The duty and duty_mismatch rows at every corner, with the settledness check on the
       duty cycle.
   * - S2
     - A START held high until READY, or repeated during readout, could clear the unread count
       and start a second measurement.
     - serious
     - Only a rising edge of START begins a measurement, and START is ignored from then until
       READY falls.
     - The logic bench's cases with START held high across a whole measurement and a START
       edge in the gate, the wait and the readout. The whole-circuit bench holds START high.
   * - R12
     - At ff the step from a 5% VREF step was about 2.6·ΔVREF and the level still drifted
       0.47%, so the agc bench voided its run. The osc bench at ff with the passives high
       drifted 0.33% between its last two windows.
     - serious
     - The slow pole was the 45 kΩ bias of the follower gates with the coupling MIM (about
       8.5 MHz), whose mean gate level moved with the amplitude. The bias is now 11.9 kΩ (a
       32 MHz corner). The step gain came from the coupling divider and the followers'
       source-gate voltage growing with amplitude. The replica's gates now sit at VREF/7, the
       detector runs at 2 µA with the replica at 3.5 times that, and a 10.9 kΩ zero near 13 MHz
       in the compensation restores the phase.
     - agc_stability at tt, ss and ff, and the osc bench at the five crossings (crossing
       table in doc/crossings.rst).
   * - R13
     - With EN low the IP drew about 90 µA, because the bias mirrors, the preset replica and
       the converter bias stayed on and the divider's nodes floated.
     - serious
     - Every mirror is switched off by EN and its diode node held at its rail, the divider runs
       from a local supply behind a header and holds DIV8 low, and the preset is handed to the
       OTA after a delay, with the detector and replica outputs joined until then. The delay
       is now about 90 to 135 ns, after the tank has grown (R24).
     - The startup bench switches EN on, off and on again at every corner, prints idd_off_ua
       over the last 30 ns of the 100 ns off phase, and takes the worse of the two starts for
       the startup row.
   * - R14
     - The flow declares TCK and CLK_DIV asynchronous, so nothing bounds the skew of the Gray
       bits into their synchroniser.
     - serious
     - The SDC holds every data path between the two clocks to one CLK_DIV period (6.67 ns)
       from clock pin to data pin, with clock latency left out, and keeps hold and the counter
       clear's recovery untimed. The timing script fails unless the 12 Gray bits and the gate
       are found and bound by that delay. The routed paths take about 1.2 ns with setup.
     - crossing_slack_ns from the flow bench, 5.433 ns at the slow corner, the worse of the two
       with the 5% derate (CI run of commit 459fd08), and the unit tests of the timing result's
       parsing (tests/test_flow.py).
   * - R15
     - The extraction eats the fine span's margin at ss (2.18% on the schematic) first.
     - minor
     - The core's own wiring stays under 100 fF a tank line (72 fF on TANKP and 71 fF on TANKN,
       Magic's capacitance-only extraction).
     - fine_span in signoff/pelosc.toml (tune bench) and signoff/pelosc_core.toml (span bench),
       both on the extracted core.
   * - R16
     - A layout fault that only adds wiring capacitance cannot move the fine span under 2%.
     - serious
     - The planted layout fault places the TANKP well straps over the varactor gate bars, which
       shorts VCTRL to TANKP.
     - The [[fault]] varactor_gate_on_tank of signoff/pelosc_core.toml, which fails on lvs.
   * - R17
     - A slip in the core's schematic reaches no bench once the core is drawn, and a slip that
       moves the model and the transistors alike cancels in the model's agreement.
     - serious
     - The model takes the coil's 10 nH and Q of 12 from the specification and never reads
       the coil's netlist, and its block runs replace the coil with a stand-in. The planted
       fault coil_coupling enters the coil's coupling as 0.05, which moves the transistors'
       frequency by about 20% and leaves the model where it was.
     - The [[fault]] coil_coupling of signoff/pelosc.toml, which fails on model_agreement
       (freq_error_pct 17.0, 16.9 and 17.1% at tt, ss and ff in the CI run of commit 459fd08).
   * - R18
     - The model's tank leaves out the wire loads, the coil's series loss and the varactors'
       small-signal part, about 2.4% against the 1% limit.
     - serious
     - C_tank comes from an .ac of the top level's tank nets with the wire loads and the
       extracted core, fitted to G + jωC + 1/(jωL) so that the coil does not enter it, less the
       small-signal capacitance of a copy of the varactor units on the same voltages. The
       frequency is scaled by √(1 − 1/Q²).
     - model_agreement at tt, ss and ff: 0.31, 0.26 and 0.28% at code 10 and Vctrl 0.7 V (model
       bench, CI run of commit 459fd08), and the unit tests of the frequency equation
       (tests/test_model.py).
   * - R19
     - The span and model runs end before the loop resettles after the Vctrl step.
     - serious
     - The span bench runs 760 ns with the step at 420 ns, and reads each plateau over its last
       two 50-cycle windows, which must agree within 0.1% in frequency and 0.3% in amplitude.
       The model's transient runs 450 ns and counts only once its last two 50-cycle windows
       agree within the same limits.
     - fine_span in signoff/pelosc_core.toml and model_agreement in signoff/pelosc.toml, and
       the unit tests of the span measure with too few cycles and with a drifting amplitude
       (tests/test_post.py).
   * - R20
     - CI would overrun its 30 minutes once the drawn core, the span bench and the model are
       added.
     - serious
     - The osc bench ends at 440 ns and the top bench starts its count at 221 ns, the extracted
       core's parallel fingers are merged again so that it simulates at the schematic's speed,
       and the layout fault costs no simulation. The later start of R13 made the osc, agc,
       startup, span, tune and trim benches longer again than the loop alone allowed.
     - The CPU time of every bench and of the whole run in the README. Not met: the CI run of
       commit 8e68eaa had used 640 CPU minutes after 80 minutes on eight cores, before its
       faults and the core configuration. It stays on the
       pending list with its recorded attempts (Design failures, "CI run time over its budget"
       and "CI run time with the faster loop").
   * - R21
     - The model's amplitude error was half the real one.
     - minor
     - The model uses ε_A = −V_os/VREF, with V_os the offset at which the detector's gate
       minimum settles against the replica, and adds random offsets in quadrature.
     - The unit test of a 10 mV offset at VREF 0.3 V, which must give -3.33%
       (tests/test_model.py).
   * - R22
     - The tail strap was sized below the current at code 31, up to about 1.8 mA at ff.
     - minor
     - The tail's drain strap (met2, 1.8 µm) and the pair's source bus (met2, 2.0 µm) carry
       2 mA at the kit's 2.8 mA/µm, with at least 7 vias of 0.29 mA each. The drawing script
       refuses to write a strap with fewer vias.
     - The strap widths and via counts stated beside them in layout/pelosc_core.py, checked
       each time the GDS is built.
   * - R23
     - Before the tank swings, the converter output sits near mid-rail for about 30 ns, so the
       clock-tree buffer gives a false pulse of up to 47 ns and pulses of 114 to 208 ps, and the
       divider gives 38 to 109 false DIV8 edges, at every start and restart.
     - serious
     - The clock qualification holds CLK low from EN until the converter has run 13 to 16
       whole cycles through a Schmitt input, then opens a transmission gate in a low phase of the
       converter output, so the first pulse has full width. CLK_OK rises with the first CLK
       edge and releases the divider from reset. When EN falls the gate closes in the next low
       phase and CLK_OK falls.
     - clock_runts, clock_mid_rail and div8_false_edges of signoff/pelosc.toml at tt, ss and
       ff (startup bench, first start, restart after 100 ns low and restart after a 20 ns
       EN-low pulse), with no runt, a longest mid-rail stay of 1.008, 1.088 and 1.024 edge times
       and no false DIV8 edge at tt, ss and ff, and CLK_OK 38.7, 50.6 and 37.6 ns after EN in
       the worst start (CI run of commit a9fdd4b).
   * - R24
     - The amplitude loop's last approach took about 150 ns at every corner, so every bench
       waited on it. The start-up envelope overshot to 0.65 V and dipped to 0.39 V at tt, and
       with the replica at two units the amplitude at ss was +20.5% and still creeping at
       440 ns, so the planted fault replica_ratio was missed there.
     - serious
     - A compensation capacitor of 0.47 pF with a 15 kΩ zero resistor (crossover about 9 MHz
       at ss, 12 MHz at tt and 15 MHz at ff, estimated from the rise of the 5% steps), a hold capacitor of
       0.05 pF, which keeps the hold node's pole above the crossover at ff, a speed-up
       capacitor across the replica's VREF divider, a preset of 55 µA through a small switch,
       and a hand-over after the tank has grown under the preset. The loop comes within 0.3%
       of its final amplitude within 100 ns of the hand-over and of a VREF step that leaves it
       25% off.
     - The rows loop_settling (startup bench, from each hand-over) and loop_recovery (agc bench,
       VREF steps to 0.24 V and 0.32 V) of signoff/pelosc.toml at tt, ss and ff, agc_stability,
       and the replica_ratio fault at every corner.
   * - R25
     - The core configuration listed the seven other leaves with no layout, so signoff failed
       fine_span although the extracted core met it.
     - serious
     - The core configuration lists the drawn core alone, and the span deck includes the other
       leaves' schematics itself.
     - fine_span in signoff/pelosc_core.toml: 2.784, 2.161 and 3.459% at tt, ss and ff on the
       extracted core (signoff run of the core configuration, commit 18895bf).
   * - R26
     - The model's amplitude error from offsets spans about half of the transistors' spread
       (2.7 points against 4.9 at ss), because its follower offset comes from an operating
       point with the lines at one DC level.
     - serious
     - Open. Each seed's offset is to come from a transient with the lines at the regulated
       swing, core included, with the model's spread recorded beside amplitude_mismatch. It
       is planned with the frequency-locked trim search, which needs the same model runs.
     - Not yet covered; listed on the pending list.
   * - R27
     - The phase-noise estimate leaves out the FM noise of VCTRL (Kv up to about 85 MHz/V) and
       of the amplitude loop, and the datasheet gives VCTRL a range only.
     - serious
     - Open. Kv and the frequency's sensitivity to the amplitude are to be measured, both FM
       terms added to Leeson's equation with the loop's .noise, and the VCTRL source noise and
       impedance stated for which the phase-noise figures hold.
     - Not yet covered; listed on the pending list.
   * - R28
     - idd_off_ua is read 70 to 100 ns after EN falls, while the trim bank's off-state nodes
       still recharge, so it is not the standby current.
     - minor
     - The standby bench holds EN low for 2 µs with nothing oscillating and averages the
       supply current over the last quarter.
     - standby.idd_ua at every corner, recorded by signoff and given in the datasheet.
   * - R29
     - The start-up row names a 1 mV imbalance that no bench applied.
     - minor
     - The bench fixture gives a charge of 1 mV on the tank 72 ns after the enable edge, when the
       pair has gain, and the startup bench again 49 ns after its restart, with the seeded noise
       on top. The startup bench voids a run whose tank swings before the imbalance or does
       not grow after it.
     - startup at every corner, and the unit tests of the imbalance check (tests/test_post.py).
   * - R30
     - The DRC 'tool:' row was true, but its wording was not what was seen.
     - minor
     - The row now says that Magic's full rules mark all 32 varactor gates under licon.16, that
       the rule grows from the tap layers and never looks at licon, that the kit's tech file
       counts the varactor layer among the n taps, that the kit generator's own varactor gets
       the same mark with or without a trip through GDS, and that a plain uncontacted n+ tap
       gets none.
     - The licon.16 row of signoff/pending, the only open item of signoff/pelosc_core.toml.
   * - R31
     - The datasheet listed TANKP, TANKN and CT as pins, gave the largest coarse step as the
       binary step, left code 0 out of the trim search by hand, and named a machine's folder
       under each plot.
     - minor
     - The pin table holds the IP's own pins only, the largest coarse step and the least
       significant one are given apart, the search by hand reaches code 0, and each plot names
       the commit of its run.
     - The datasheet.
   * - R32
     - The varactor rows have no dummy fingers, while the pair and the tail have end dummies.
     - minor
     - No dummies: P and N swap sides from row to row, so each line owns one group on each
       side of the axis and both see the same outer fingers. An end finger's shift moves both
       lines alike, which the trim absorbs, and skews neither amplitude nor duty cycle.
     - The note beside the varactor rows in layout/pelosc_core.py, and LVS of the core.
   * - R33
     - A kit clock gate passes a rising edge in 202 ps and a falling one in 273 ps at ss,
       7% of the period, and an and2 14%, against 0.7% of spare duty under mismatch.
     - serious
     - Both edges pass through one transmission gate of low-threshold devices (4 µm n, 13.2 µm
       p at 0.35 µm), switched only in a low phase, whose rise and fall delays match within a
       few ps at every corner.
     - gate_skew_ps of the startup bench (-2.61, +1.83, -0.99 ps at tt, ss and ff in the CI run
       of commit a9fdd4b), and duty and duty_mismatch at every corner with the gate in the path
       (50.18, 50.52, 49.91% at tt, ss and ff, and 49.73 to 50.90, 49.82 to 51.13, 49.44 to
       50.67% over 10 seeds, in the same run), with duty_crossing at ss, 1.62 V, -40 °C and
       low passives (49.59%, and 48.67 to 50.19% over 10 seeds).
   * - R34
     - The plan's TARGET formula for the frequency-locked trim search was 64 times too large,
       so every bit would be kept and the search would land on code 31.
     - serious
     - Open. The count is f·N/(8·f_TCK), 320 at 1 GHz and GATE_SEL 3; the search's bench is to
       take its targets from frequencies, not from the logic's formula.
     - Not yet covered: the trim search is not built, and it is listed on the pending list.
   * - R35
     - The trim search could not see an oscillator that stopped during a trial, and would end
       about 6% high with a plausible count and no flag.
     - serious
     - Open. CLK_OK is to be synchronised into TCK, each gate opened only after CLK_OK and the
       loop's resettling time, and a status bit set in the SO word when CLK_OK falls during a
       search. CLK_OK itself is built (R23).
     - Not yet covered: the trim search is not built, and it is listed on the pending list.
   * - R36
     - A level comparison of the detector's hold node against the replica reads valid at once
       after a 20 ns EN-low pulse, because the hold node keeps its regulated level.
     - serious
     - Validity is a count of whole converter cycles, not a level: each cycle of a hysteretic
       squarer takes a charge step from a capacitor node. EN low refills that node at once
       and clears VALID about 7 ns later, so a restart counts 13 to 16 new cycles from a
       cleared state whatever the tank still holds.
     - The 20 ns EN-low pulse of the startup bench at tt, ss and ff, whose restart must show no
       runt, no mid-rail stay and no false DIV8 edge (CLK_OK 26.8, 37.2 and 26.8 ns after EN
       rises again at the end of the 20 ns pulse, at tt, ss and ff, in the CI run of commit
       a9fdd4b).
   * - R37
     - The faster loop alone leaves CI at 230 to 270 CPU minutes, and the trim bench's 2.88 µs
       run takes about 17 minutes.
     - serious
     - Every bench starts from the 1 mV imbalance, the bench lengths sit in one file, and the
       trim staircase runs as two decks split at code 16, each read in one transient.
     - The README's time column and planned CI total. Not met: the CI run of commit
       8e68eaa had used 640 CPU minutes before its faults, and the tune, trim, startup, agc and top runs each take
       more than 10 CPU minutes with every core busy; it stays on the pending list.
   * - R38
     - The clock qualification held 345 MOS devices, written out stage by stage, against about
       300 in the rest of the circuit, and ngspice evaluates every one at every time point: an
       osc run at tt cost about twice as much as with the leaf cut to 79 devices, and CI went
       from 322 to 710 CPU minutes.
     - serious
     - The qualification counts converter cycles as charge steps: each cycle of the hysteretic
       squarer shares a 0.18 pF MIM node with 8 fF emptied to VSS, and an inverter on that node
       ends the count after 13 cycles at tt and ff and 16 at ss. The request is retimed by two
       static latches, written once as a subcircuit, and the leaf holds 54 MOS devices,
       counted through that subcircuit.
     - The device count of circuits/pelosc_clkq.spice (54), and the osc bench's CPU time at tt
       before and after in the README's lever table.
   * - R39
     - The planted fault replica_tap gave no value at ss, its two windows still 0.399% apart at
       the osc bench's 360 ns, so it was a listed miss.
     - serious
     - The osc bench ends at 400 ns, where the fault's windows agree within 0.226% at ss and it
       reads -17.48% (osc bench of the patched copy, commit f455010, ss, extracted core). No
       fault was dropped.
     - The faults check of signoff/pelosc.toml, which caught all four planted faults in the CI
       run of commit a9fdd4b: gray_shift with 91 logic bench failures, and replica_ratio
       (amplitude +21.4 to +34.8%), replica_tap (-16.0 to -17.5%) and coil_coupling (model
       error 16.9 to 17.1%) outside their rows at tt, ss and ff alike.
   * - R40
     - The benches gave the start-up imbalance at a delay picked from the supply, which the
       crossings got wrong at ss with 1.98 V and at ff with 1.62 V, voiding both starts.
     - serious
     - The tail is released within 20 ns of EN at every corner and crossing (R42), and the fixture gives the
       imbalance 14 ns after a first enable edge and 10 ns after a restart at every corner and
       crossing, with no choice by supply. The startup bench's check that voids a start from
       noise is unchanged.
     - The startup bench at tt, ss and ff and at the six crossings (design document "Crossing
       runs"), each of whose starts passes the imbalance check.
   * - R41
     - DIV8 gave a pulse of 100 to 320 ps right after CLK_OK at a first start, because the
       divider's supply header switched on with CLK_OK and its dynamic nodes started anywhere.
     - serious
     - The divider has no supply header. While the clock gate is closed, its hold clears each
       later stage's dynamic node and sets the first stage's output, in a low phase of CLK, so
       its first edge follows CLK_OK by about three CLK periods (3.22, 3.30 and 3.17 at tt, ss
       and ff).
     - div8_runts, the DIV8 pulses narrower than 40% of its period from each CLK_OK rise,
       0 at tt, ss and ff beside div8_false_edges (startup bench, commit 2d0df48, extracted
       core).
   * - R42
     - The preset alone could not release the tail within 10 ns: at ss the bias line takes
       about 17 ns and the compensation capacitor about 9 ns more.
     - serious
     - A one-shot boost from the EN edge, timed by a resistor and a 0.46 pF MIM capacitor,
       sinks about 135 µA more from the bias line for 6 to 10 ns, so that the mirrors, the
       preset among them, run at five to eight times their current and the boosted preset
       precharges the OTA output. No boost device carries current once the pulse has ended or
       while EN is low. The small preset switch keeps the hand-over.
     - tail_release, the delay from EN to half the settled tail current: 7.97, 9.63 and
       7.61 ns at tt, ss and ff against 20 ns (startup bench, commit 2d0df48, extracted core),
       and the standby current, loop settling and agc_stability rows at every corner.
   * - R43
     - A TSPC ripple count would run free in the mid-rail stay, ripple too slowly at ss, and
       lose its state on dynamic nodes once stopped.
     - serious
     - The count is one charge node, stepped by the hysteretic squarer, never by the converter
       output. Its result is retimed on the converter output by two static latches, VALID is
       the second latch's content, cleared about 7 ns after EN falls, and EN refills the count
       node through its own device. Once the gate is open the request holds itself, so the count
       node's level no longer matters, and at rest it leaks towards VDD, away from DONE.
     - The startup bench's four starts at tt, ss and ff: no runt, no mid-rail stay over 1.06
       edge times and no DIV8 edge before CLK_OK, and a fourth start ended by EN 26 ns after it
       rises, during the count, with no CLK, CLK_OK or DIV8 edge to the end of the record
       (commit 2d0df48). The netlist holds no latch state on a dynamic node: the two latches
       are static, with keepers.
   * - R44
     - The levers as listed would leave CI at 250 to 340 CPU minutes, and the tune and trim runs
       passed their time-outs on a loaded machine.
     - serious
     - One deck for the start-up and the clock qualification, the compact qualification, a
       20 ps step where the figures allow, and each lever's saving measured at tt (README,
       "Run time").
     - CI's CPU and wall time in the README (191 CPU minutes and 31.9 minutes on eight cores in
       the CI run of commit a8d0659, with nothing else on the machine, against 412 CPU minutes
       in that of commit 0d597d8 on a loaded machine; ci_cpu_time stays pending), and the time step records in
       doc/time_step.rst.
   * - R45
     - An amplitude-valid comparator would sit on the loop's null and, under mismatch, might
       never set VALID.
     - serious
     - Not used: validity is a count of converter cycles, not a level, so it has no threshold
       near the loop's null.
     - The duty_mismatch runs of the osc bench, each of which runs the qualification to CLK_OK
       under the seed's mismatch (10 seeds at tt, ss and ff).
   * - R46
     - At ff, 1.98 V and -40 °C with the passives low, the varactor model's cosh overflowed in
       the operating point and signoff voided the run.
     - serious
     - The fixture sets a nodeset of 0.1 V on TANKP, TANKN and CT, which every bench, the trim
       decks and the model's comparison deck include; source stepping then finds the point with
       no error.
     - The startup bench at the crossing ff_1v98_cold (design document "Crossing runs").

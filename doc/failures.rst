Design failures
===============

Each entry is a design or bench failure met while pelosc was built, with its cause and its fix.
Figures name the run that made them. Runs named "scratch" were single ngspice decks that joined
the blocks outside the benches, and every figure here comes from the schematic.

Centre-tap dip with 5 pF
------------------------

The first core transient with the planned 5 pF from the centre tap to VSS left a common-mode
dip of 14 mV at code 16, tt, against the budget of 6 mV. The 0.83 nH common-mode inductance
and 5 pF resonate well below 2f0, so the capacitor does not hold the centre tap at 2f0. The MIM
was raised to 7.6 pF, which puts the series resonance near 2f0, and the fixed tank MIM was split
into 3.53 pF from each line to VSS instead of 1.76 pF across the lines, so that it also holds
the common mode. The dip then read 6.1 mV at code 0, 4.2 mV at code 16 and 4.6 mV at code 31
(scratch, tt, Vctrl 0.9 V). Code 0 still misses the budget by 0.1 mV at tt and reads 7.6 to 8.6
mV at ss, because 2f0 at code 0 (2.2 GHz) lies off the resonance.

Tail mirror ratio at L = 0.15
-----------------------------

A pfet_01v8 tail at L = 0.15 has gm/gds of 8.7 in the gm/ID tables, so its current against its
1:10 diode moved by a factor of two with the tail's drain voltage. The tail and its diode now use
L = 0.35.

Tail current below the plan
---------------------------

With the centre tap held, the pair conducts in short pulses at each peak, so 0.6 V of amplitude
needs about 1.0 mA of tail current (scratch, tt) rather than the 1.45 mA of the plan, and the
tank common mode sits at 0.59 V at tt and 0.63 V at ss, below the Vgs that the gm/ID tables give
for the pair's mean current.

OTA gain below 48 dB
--------------------

The five-transistor OTA reaches 45.6 dB at tt, 43.5 dB at ss and 46.2 dB at ff (scratch, open
loop at the regulated V-to-I gate), against the 48 dB of the plan. nfet_01v8 keeps gm/gds near
300 even at L = 8, and a longer input pair added 20° of phase lag at the 7 MHz crossover, which
slowed the settling. The balance offset that the lower gain leaves is at most 2.7 mV (0.9% of
amplitude at ss). This stays open for the corner work.

Amplitude step against VREF at the corners
------------------------------------------

The agc bench voids a run whose amplitude step lies more than 20% from 2·ΔVREF. At ss and ff the
loop's slope from VREF to amplitude is 1.6 to 2.6 V/V instead of 2 (scratch, static runs at VREF
0.315 V), because the rectification of the peak followers and the coupling divider are
compensated at 27 °C and nominal process only. The agc row therefore gives no figure at ss and
ff until the detector's compensation tracks the corner.

Trim-bank pull-downs
--------------------

With weak pull-downs on the switch nodes, a trim code change had not settled after 60 ns. The
pull-downs are now scaled with each bit, at L = 1, while the pull-ups stay weak to keep the
bank's Q above 170 at 1 GHz.

Trim plateaus read while the loop rings
---------------------------------------

Each trim code step kicks the tank, and the amplitude rings by ±5% for about 40 ns (trim bench,
tt). The first trim bench held the amplitude to the 0.3% settledness check and found no settled
plateau in 65 ns. The frequency, which is the figure of the trim and tune benches, settles within
0.04% in 10 ns. Both staircases now check that the two halves of the last 50 cycles agree in
frequency within 0.1%, well under a coarse step, and the plateau after the major carry (code 15
to 16) is held for 100 ns.

Ripple on Vctrl
---------------

The varactors' gates sit on the symmetry plane, which is a virtual ground only for the
differential signal. Through the bench's 1 kΩ source the Vctrl node carries about ±50 mV at 2f0
(tune bench, tt), so plateaus found from the pin's own voltage broke into pieces. The staircases
now find their plateaus from the source side.

Integration step
----------------

The benches first ran at a fixed 5 ps step, which made the osc bench take 3.7 minutes of CPU and
the whole signoff run several CPU hours. A 10 ps step moves the frequency by 0.025% and the
amplitude by 0.02% against 5 ps (osc deck, tt, 150 ns), and halves the time. The trim bench runs
at 20 ps to stay under 10 minutes, and its offset of about 0.13% is nearly common to every code,
so it cancels in the steps and leaves the reach figures 3% or more inside their limits.

Converter mirror's output conductance
-------------------------------------

The converter's PMOS mirror at L = 0.15 has gm/gds of about 8, so the voltage difference between
its two drains skewed the duty cycle by up to 1.5% (scratch, sine inputs through 300 Ω). A kit
poly resistor from the output to the mirror node now holds both drains near one voltage (6.9 kΩ
at first, 14.9 kΩ since "Converter output stage at slow transistors and low passives").

Inverter bias at its own threshold
----------------------------------

A driven inverter with a resistor from its output to its input settles with its gate at the
average of its output, which is duty × VDD, and not at its threshold. At ss, 1.62 V, -40 °C this
would hold the duty cycle near 45%. The gate resistor of the driven inverter is fed from two
matched, undriven inverters whose inputs are tied to their outputs, and the coupling time
constant is 9 ns, so the duty cycle settles within 70 ns at ss. The duty then reads 50.2% to
50.9% at ss and 49.1% to 50.0% at tt and ff over 10 mismatch seeds at 1.19 GHz (scratch).

Converter input capacitance
---------------------------

At full swing the INN input carries 2 to 4.7 fF more than INP (10 to 13 fF against 8 fF, worst at
ss), from the Miller charge of the pair device on the output side. A wider pair, a neutralising
MIM and a longer pair each made the asymmetry or the duty cycle worse, so the difference stays
and is small against the 3.5 pF on each tank line.

Divider while disabled
----------------------

With EN low the converter holds CLK low, and the TSPC stages' internal nodes float. An operating
point after a long idle draws about 12 µA at tt and 38 µA at ff of crossover current. A leaker and
a keeper did not fix it. The divider now runs from a local supply behind a PMOS header that EN
switches, with its output held low while disabled. Driven alone at 1.1 GHz it divides by 8 at ss
and ff and draws 7 nA (ss) and 0.25 µA (ff) with EN low (scratch run of the divider alone).

Trim plateaus at ss
-------------------

At ss the codes near 31 run at 0.87 to 0.91 GHz, so 50 cycles take up to 58 ns, and the 65 ns
plateaus of the first trim bench left too little for them after the source settled (trim bench,
ss). The plateaus are now 72 ns.

Amplitude loop step at ff
-------------------------

At ff the agc bench's level after a VREF step of 5% still drifts by 0.47% between its last two
windows (agc bench, ff), and the step itself is about 33% larger than 2·ΔVREF, so the run is
voided and agc_stability has no figure at ff. The same step reads 0.96% of overshoot at ss and
1.07% at tt.

Restart with the bias switched off
----------------------------------

Switching the bias mirrors off with EN left the start-up preset and the detector without
current until EN rose. In the first run of the on, off and on sequence (startup bench, tt) the
preset was handed to the OTA after 36 ns, when its output had reached only 0.47 V, and the
detector's hold node, charged by 1 µA, lagged the replica's by about 0.15 V. The OTA read that as
a large amplitude and pulled its output down, so the oscillator only started after 290 ns and the
first start had not settled when EN fell. The hand-over now waits about 67 ns, the preset switch
is four times wider, and the detector and replica outputs are joined while the preset holds, so
the OTA starts balanced. The same run then read 111 ns for the first start and 137 ns for the
restart at tt.

Supply current creeping after EN falls
--------------------------------------

With only the current sources switched off, the supply current with EN low fell like 1/t, from
8.5 µA 15 ns after EN fell to 1.1 µA after 95 ns (startup bench, tt). Each diode-connected PMOS
node (the detector's pull-up mirror, the converter's load mirror and its replica inverters) crept
towards VDD through its own subthreshold current, which its mirror copied. Each such node is now
pulled to VDD while EN is low.

Gate end caps of the drawn core
-------------------------------

The first drawing of the core ran each gate finger from the edge of the diffusion to its gate
bar only, with no poly beyond the far edge. Magic then marked every finger (poly.7, poly.8) and
split the pair into 26 devices on 29 nets, so LVS failed (core configuration, drc and lvs). The
fingers now end 0.15 µm past the far edge of the diffusion.

Detector coupling inside the loop bandwidth
-------------------------------------------

The follower gates were biased at VREF through 45 kΩ, so with the 0.4 pF tap their bias network
had a corner near 8 MHz, next to the loop's crossover. The followers' gate charge depends on the
amplitude, and every amplitude change moved the mean gate voltage. After the start-up overshoot at
ff, 1.98 V, 85 °C with res and cap high, the mean gate voltage was 9 mV above VREF at 130 ns and
still 2.4 mV above it at 200 ns, and the amplitude fell from 0.5946 V to 0.5898 V between 200 and
380 ns while DET and REP held within 1 mV (scratch deck, schematic). This was the slow tail of the
osc and agc benches at ff. The bias resistors are now 12 kΩ, a corner of 32 MHz, and the same
crossing holds its amplitude within 0.05% from 240 ns on (scratch deck, schematic). The resistors
load each tank line with about 12 kΩ, which costs about 3% of the tank's parallel resistance.

With the faster coupling the loop lost the gain reduction that the slow gate shift had given it
near crossover, and a 5% VREF step overshot by about 16% at ff (scratch deck, schematic). An
11 kΩ resistor in series with the compensation MIM, now 23.8 µm square, adds a zero near 13 MHz.
The agc bench then reads 0.63% (tt), 0.28% (ss) and 4.6% (ff) of overshoot, with crossovers
of about 6.0, 4.9 and 7.9 MHz estimated from the 10% to 90% rise of the steps.

Step gain of the detector
-------------------------

A VREF step of 5% moved the amplitude by 2.31 and 2.29 times ΔVREF at tt and by 2.38 and 2.39
times at ff, against the window of 1.6 to 2.4 (agc bench, schematic). The coupling divider is
0.94 at ff with the caps low, and the followers' source-gate voltage rises with the amplitude
because they conduct in narrower peaks, by 2.1 mV for a 6% step at ff, about twice what a
weak-inversion follower gives. Both reduce the detector's gain, and no replica current can
correct a slope. The replica gates now sit at a seventh of VREF, taken from a divider of seven
45 kΩ units, so the loop weights VREF by 6/7. The detector current went from 1 to 2 µA, and
the replica's 7 µA now sets the amplitude at 2·VREF with a ratio of 3.5. The step gain reads
2.01 to 2.03 (tt), 1.94 to 1.97 (ss) and 2.07 (ff), and the amplitude 0.31% (tt), -1.11% (ss) and
+1.55% (ff) from 2·VREF (agc and osc benches, schematic).

OTA gain against the mirror pole
--------------------------------

The replica's higher gate level lifts the OTA's input common mode by about 40 mV, which cost
0.3 dB of gain at ss. Longer devices were tried to restore it and reach the 48 dB of the
architecture's amplitude loop section. A load of W=2, L=8 gave 46.9, 45.2 and 47.1 dB (tt, ss,
ff), and an input pair of W=6, L=8 with it gave 48.7, 46.9 and 49.4 dB, but both made the loop
ring at ff and left the osc and agc records unsettled after 300 ns (scratch deck, schematic). The
load is now W=1.5, L=6, which gives 46.6, 44.9 and 46.9 dB against 45.6, 43.5 and 46.2 dB before.
The OTA is still 1.1 to 3.1 dB short of 48 dB, which costs up to 0.2% more amplitude error than
the budget line allows for.

Start-up kick lost behind the bias
----------------------------------

The benches started the tank with lines 1 mV apart at t = 0. Once the bias is switched by EN, the
tail only conducts about 40 ns after EN rises, and by then the imbalance has decayed with the
tank's 3.8 ns time constant. The span bench at ss then started only after 180 ns, from numerical
residue (span bench, ss, extracted core). Every bench now drives the tank with the thermal noise
of its parallel resistance, a seeded random current of 0.235 µA held for 200 ps between the two
lines, and the oscillation grows from that noise whenever the pair has gain.

Preset switch off at the slow corner
------------------------------------

At ss, 1.62 V and -40 °C the preset's transmission gate is off at the preset level of about
0.95 V, because the NMOS sees 0.67 V of gate drive against a threshold of about 0.8 V with its
body effect, and the PMOS sees 0.95 V against about 1.0 V. With EN held low for a long time the
gate's leakage had settled the preset, but after EN rises it has only 85 ns, and the OTA output
stalled at 0.78 V against the replica's 0.94 V (startup bench, ss). The PMOS side of the switch is
now a low-threshold device in its own well tied to the replica side, and the preset reads 0.94 V
at ss (startup bench, ss). The join of the detector and replica outputs is built the same way.

Noise read as cycles
--------------------

With the noise source, the differential signal crosses zero many times within one time step
before the oscillation starts, and two of the ten mismatch samples of the osc bench at ss stopped
with too few samples in a cycle (osc bench, ss). A cycle now starts only once the signal has
swung 1 mV below zero since the last one, far above the tank's noise of tens of µV, and a unit
test feeds the measure 50 ns of noise before a sine.

Settling after the later start
------------------------------

With the bias formed after EN and the oscillation grown from noise, the amplitude reaches its
band about 50 ns later than with the bias always on, and the loop's last approach, from about
10% below the final level at ss, takes about 150 ns more. The osc bench at 340 ns then voided its
runs at tt and ss (0.49% and 1.2% between its last windows), and one of ten mismatch samples at
ss still differed by 0.31% at 400 ns. The osc bench now ends at 440 ns, and the agc, startup,
span, tune and trim benches hold their first plateau 80 to 100 ns longer.

CI run time over its budget
---------------------------

The whole CI run of commit 74f6e11 took 296 CPU minutes against the plan's 180, and the trim
bench 17 minutes a run with eight runs on eight cores, against the 10-minute ceiling. The osc
bench, which runs 33 times, is about half of it. Three attempts to give time back, all from
single ngspice runs of the osc bench's deck with its tt, ss and ff headers on commit 7522211
(scratch), kept nothing:

1. A maximum step of 20 ps or 30 ps in place of 10 ps cut the osc run at tt from 50,610 to
   28,881 and 22,534 time points but its CPU only from 199 s to 176 s and 149 s, because each
   longer step needs more Newton iterations, and the trapezoidal rule moved the frequency by
   -0.07% and -0.19% and the amplitude by -0.03% and -0.13%. The step stays at 10 ps.
2. The settling tail is not the preset's level alone. Probed at tt, the OTA output falls from
   0.93 V to 0.84 V within 2 ns of the hand-over, because the preset drives it through the 10.9 kΩ
   of the compensation zero and the 1.13 pF behind it still lags by about 70 mV when the switch
   opens. Thirteen preset units in place of ten raise the preset but leave the same fall, and the
   amplitude at 250 ns is the same within 0.01% at tt, ss and ff.
3. The preset switch moved to the compensation node removes that fall: the OTA output stays at
   0.92 V across the hand-over at tt, and the oscillation starts about 10 ns earlier at every
   corner. The amplitude then overshoots to 0.775 V at tt and 0.696 V at ss as the centre-tap
   capacitor gives up the charge it took before the pair had any swing, the loop cuts the tail
   and the amplitude falls to 0.525 V and 0.487 V, and it returns with the loop's own time
   constant of about 40 ns. At 250 ns it reads 0.5987, 0.5840 and 0.6084 V at tt, ss and ff,
   against 0.5986, 0.5848 and 0.6087 V without the change, so the benches could not be shortened
   and the circuit was left as it was.

The last approach to the regulated amplitude takes about 150 ns at every corner whatever the
preset, so the osc bench's 440 ns and the other benches' first plateaus stay. A shorter run needs
a faster amplitude loop with the same stability at ff. The item stays on the pending list with
its best figure.

Imbalance given before the pair has gain
----------------------------------------

The specification's start-up row names a 1 mV tank imbalance at the enable edge, and the benches
had started from tank noise alone. Scratch runs of the osc deck's first 150 ns with no imbalance
(extracted core, tt, ss and ff) showed where the pair gains: at ss the tail gate falls between 36
and 56 ns after EN rises, the centre tap reaches its level near 76 ns, and the noise starts to
grow at about 72 ns. At ff the growth starts near 60 ns but stays slow until about 100 ns. In the
startup bench from noise (tt) the restart after 100 ns with EN low grows from about 50 ns after
EN, because the bias nodes are still charged. A charge of 1 mV on the tank's differential
capacitance is therefore given 72 ns after a first enable edge and 49 ns after the restart's.
At ss the imbalance still arrives a little early and falls to about half before the tank grows
(2.0 mV 10 ns later, against 8.2 mV at tt), and at the ff restart the noise had already grown
to 0.33 mV when the imbalance came (startup bench, tt, ss and ff, extracted core). Both stay
inside the bench's check, which voids a run whose tank swings by more than 0.5 mV before the
imbalance or by less than 0.5 mV 8 to 12 ns after it. The delays sit beside the bench lengths
and must follow any change of the enable timing.

The first version of that check ended its quiet window at the enable crossing plus the delay,
50 ps after the charge had begun to flow, and read 1.06 mV at tt (startup bench, tt). The
window now ends 0.2 ns before the imbalance.

Osc bench not shortened by the imbalance
----------------------------------------

With the 1 mV imbalance the first cycle of the osc bench comes at 83.9 ns at ss instead of
89.4 ns from noise, but the amplitude's last approach sets the run. The two 60 ns windows agree
within 0.3% from a stop of 340 ns at tt and of 400 ns at ss (0.244% at 400 ns and 0.311% at
390 ns), and one of the ten mismatch samples at ss still differed by 0.31% at 400 ns in the
earlier runs (osc bench, tt and ss, extracted core). The replica faults settle more slowly than
that. The osc bench therefore keeps its 440 ns, and the agc, startup, span and tune benches
keep their first plateaus, until the faster amplitude loop lands. The trim bench reads only
frequency, whose two 25-cycle halves agree within 0.1% from 150 ns at ss, so its first plateau
is cut from 380 to 260 ns.

Trim staircase over the run ceiling
-----------------------------------

The trim bench's single deck of 2.88 µs took about 18 minutes a run on the loaded machine,
against the ceiling of 10 minutes for any run. The staircase now runs as two decks split at
code 16, which the trim command bench writes and runs at once through the corner's header and
netlist: code 0 at 0.3 V and codes 0 to 16 at 0.9 V (1560 ns), then codes 16 to 31 at 0.9 V and
code 31 at 1.5 V (1460 ns). Each deck took 7.3 minutes of CPU at tt, 7.0 minutes at ss and
7.6 minutes at ff. The largest step is still the one across the major carry, read inside the
first deck: 0.671%, 0.704% and 0.641% at tt, ss and ff, against 0.67%, 0.71% and 0.64% from the
single deck. The reach points read 0.910 and 1.106 GHz at tt, 0.863 and 1.051 GHz at ss, and
0.960 and 1.166 GHz at ff (trim bench, extracted core). Code 16 is read in both decks, 0.003%,
0.021% and 0.004% apart, far below a coarse step. A rerun at tt on commit e37c398, with the
machine more heavily loaded, took 8.0 minutes of CPU a deck and gave the same figures.

Tune bench over the run ceiling
-------------------------------

The tune bench's single run of 1530 ns took 11.7 minutes of CPU at tt (tune bench, tt, extracted
core, with other runs sharing the machine), over the ceiling of 10 minutes for any run. Its
plateaus were not cut, because the worst step against the trend at ss is only 0.011% and a
plateau read while the frequency still drifts could show a false reversal. The first plateau
can lose about 130 ns once the faster amplitude loop lands, which brings the run near 10.7
minutes. Below that, the staircase must be split into two decks as the trim staircase is, with
the repeated 0.9 V point kept in the deck that holds the 0.9 V plateau. This stays open.
Faster amplitude loop
---------------------

The loop had to come within 0.3% of its final amplitude within 100 ns of the hand-over from the
preset, and within 100 ns of a VREF step that leaves the amplitude 25% above or below its new
level. At the third review it took 190 ns after the hand-over at the first start and 151 ns at
the restart (startup bench, tt, extracted core), and 182 ns at ss (scratch run), with a time
constant of 26 to 37 ns in its last approach. Each
attempt below was a scratch run of the whole circuit with the extracted core and the loop's
blocks as schematics, with EN rising at 1 ns and VREF stepped from 0.3 V to 0.24 V at 300 ns and
to 0.32 V at 430 ns.

1. Half the compensation capacitor (0.57 pF), the zero resistor kept, which moved the zero to
   about 26 MHz. At ss the loop settled 97 ns after the hand-over and 99 and 75 ns after the
   two VREF steps (scratch run v1, ss). At ff it took 183, 128 and 128 ns, and the amplitude
   rang 4.9% past its final level after start-up and 4.2% after the step up (scratch run v1,
   ff). The hold node's pole is lowest at ff, where the followers' n·Ut is largest, and it took
   the phase margin. The hand-over came 57 ns (ff) to 87 ns (ss) after EN rose, before the
   tank swung, so the OTA read a detector with no swing and wound its output up.
2. A compensation capacitor of 0.68 pF, half the hold capacitor, a preset of 60 µA and a
   hand-over about 70% later. At ss the loop settled within 90, 93 and 96 ns (scratch run v2,
   ss), but at ff it took 134, 128 and 128 ns (scratch run v2, ff). At ff the preset put the
   amplitude 29% high before the hand-over (0.785 V at 80 ns). At ss the wide preset switch
   injected enough charge at the hand-over to lift VG by 21 mV and kick the amplitude by 7%.
3. A compensation capacitor of 0.47 pF with the 10.9 kΩ zero resistor, a quarter of the hold
   capacitor, a preset of 55 µA and a preset switch a fifth as wide. At ss the loop settled
   within 67 to 70 ns (scratch run v3, ss), but at ff it took 98, 98 and 93 ns with 3.2% of
   overshoot after the step up (scratch run v3, ff), too close to the limit.

The design keeps the third attempt with a zero resistor of about 15 kΩ, which moves the zero to
about 22 MHz and adds phase at the ff crossover. In scratch runs (v4) it settles within 80, 93
and 87 ns at tt and 90, 97 and 92 ns at ff. In the startup and agc benches of commit 3d077d5
(extracted core) it settles within 84, 88 and 90 ns of the hand-over and within 93, 71 and
90 ns of the VREF steps at tt, ss and ff, with 11.0% of overshoot at ff on the 5% steps. The
margin to 100 ns is smallest after the step to 0.24 V at tt and ff.

Clock gate latch too weak for its pass gates
--------------------------------------------

The first clock qualification drove the transmission gate, its hold-down device and the
converter's enable NAND straight from the gate latch, which is a clocked inverter of minimum
devices. About 25 fF on the latch node took three converter cycles to swing, so when EN fell the
gate was half open through two high phases. The qual bench at tt on that draft (schematic) gave
two runts at CLK (242 ps and 342 ps), three at CLKTREE and a longest mid-rail stay of 3.9 edge
times at CLK, within 3 ns after each EN fall. The latch now drives one minimum inverter, and
two sized inverters (GATEB and GATE) drive the pass gates, so the gate switches within about
100 ps of the converter's falling edge.

Cycle count taken from a mid-rail stay
--------------------------------------

With four count stages, the Schmitt input counted the converter's rise to mid-rail, about 42 ns
after EN rose, as a cycle, and the gate opened after only three real cycles, before the converter
output had reached its full swing. In the qual bench at tt
(schematic), CLK stayed 909 ps and 821 ps between 10% and 90% of VDD in its first two cycles,
5.3 times its steady 10-to-90% edge. The same run showed an 86 ps CLK pulse at the second EN fall,
because VALID was then cleared asynchronously by EN and fell just before a converter rising edge,
as the latch closed. The count now has eight stages, and its last stage takes the cleared count at
the next converter edge, so VALID always falls shortly after a rising edge. A delayed reset holds
that stage low once the gate has closed and at power-up. With eight stages the longest stay at ff
was still 1.86 edge times, in the first cycles after CLK_OK, so the count was raised to twelve.

A wider hysteresis was tried on the way: a Schmitt input of minimum devices with 0.84 µm feedback
devices, whose thresholds lie at 74% and 26% of VDD at tt and 80% and 17% at ss on a slow ramp,
never followed the 1 GHz output. Loaded with the count's clock phases as well, it gave no CLK_OK
in the qual bench at tt. The Schmitt input now has 2 x minimum stacks and quarter or half-size
feedback devices, and two inverters drive the count's clock phases.

Pass gate rise stalls at ss
---------------------------

The transmission gate was first drawn with regular devices, 4 µm n and 8.8 µm p. In a scratch
deck of the converter, the gate and the divider fed with a 0.6 V differential sine at 1 GHz, its
rise-minus-fall delay was -1.5 ps at tt and -2.8 ps at ff but +14.9 ps at ss (62.6 ps rise against
47.8 ps fall), three times the 5 ps line of the duty budget. At 1.62 V and -40 °C the n side stops
conducting as CLK passes about 0.7 V, before the p side, with its body effect, has turned on, so
CLK stalls for about 50 ps in mid-rail. Doubling both devices left the rise at 60.6 ps. With
low-threshold devices on both sides (4 µm n, 13.2 µm p at L = 0.35 µm) the scratch deck gave
+2.4 ps at ss and -2.5 ps at tt, and the qual bench +2.43 ps at ss and -0.64 ps at ff (schematic).

Gate closing on a rising edge at ss
-----------------------------------

At commit ae32444 the qual bench gave no runt at tt and ff but two at ss (schematic), CLK pulses
of 40 ps and 37 ps about 2.7 ns after each EN fall. The last count stage was clocked through the
Schmitt input and its buffers, so VALID fell about 0.7 ns after a converter rising edge at ss, and
the gate latch and its drivers took another 0.45 ns, which together filled the 1.05 ns period: the
gate closed just as the next rising edge passed. The reset of the first eleven stages, driven by
a minimum inverter, also missed the first rising edge after EN fell. The last stage is now clocked
from two inverters on the converter output, the latch and its drivers are sized for the 60 fF of
pass, hold and NAND gates, and the EN inverter for the count's resets. In the scratch deck of the
converter, the gate and the divider at ss, VALID then falls 0.33 ns after the first rising edge
that follows EN, and the gate closes 110 ps before the next one.

Duty cycle moved by the pass gate's load
----------------------------------------

With the clock gate in the path, single osc runs at commit aa9f82b (schematic) read a duty cycle
of 51.35% at tt, 50.19% at ss and 51.12% at ff, against 49.38%, 49.98% and 49.44% in the CI run of
commit 459fd08. The gate's own rise-minus-fall delay, -4.19 ps at tt, +0.23 ps at ss and -1.71 ps at ff in the
qual bench at commit 716c9d3, accounts for only -0.02% to +0.42% of it.
The rest comes from the converter's inverter, whose output (CONV) now also carries the pass
devices' junctions, about 20 fF. At tt the 10-to-90% edge at CONV grew to 189 ps, and CONV's own
duty cycle reads 51.0% at the end of the qual run. The inverter's P/N ratio of 2.2 was chosen for
the load without the gate, so its falling edge now lags its rising one. The duty rows still hold
at every corner, 1.65% inside the upper limit at tt, but the load line of the duty budget (0.3%)
is exceeded. Single osc runs at commit c05eaad (tt, extracted core) read 51.53% with mismatch
samples from 51.17% to 52.07%, which missed the stretch row's 51.5% at tt.

The converter's three inverter units and the two replica units now have 2.4 µm n devices in place
of 2 µm (P/N 1.83), so the falling edge again keeps up with the rising one under the gate's load,
and the replica still sets the bias at the inverter's own threshold. In a scratch deck of the
converter, the gate and the clock-tree buffer fed with a 0.6 V differential sine, the change moved
CLK's duty cycle by -0.9% at tt and -0.65% at ff. The osc bench at commit edffba4 (extracted core)
then read 50.54% at tt with samples from 50.25% to 50.95%, and 48.88% at ss with samples from
48.26% to 49.22%, and the qual bench at tt gave a gate skew of -3.8 ps.

Count clock running after qualification
---------------------------------------

The top bench at tt at commit ae32444 (schematic) read 3.88 mW against 3.44 mW in the CI run of
commit 459fd08. The Schmitt input, its two clock buffers and the twelve count stages keep toggling
at the converter's rate after VALID has risen, about 100 fF switched every cycle. The power row
(8 mW at tt) still holds. The count's two clock phases now come from a NOR of the Schmitt output and a buffered VALID, so
they stop low once VALID is set. The first eleven stages then hold their ones, which only EN low
clears, and the last stage, clocked from the converter itself, keeps VALID. The qual bench at tt
(commit edffba4's circuit, schematic) gave the same figures as before: no runt, a longest stay of
1.057 edge times and CLK_OK 83.5 ns after EN. The stopped count does not make the simulation
faster: the qual run took 580 CPU seconds at tt against 579 s without it, because ngspice still
evaluates every device at every time point.

Start-up imbalance given after the pair had gain
------------------------------------------------

With the faster amplitude loop and its larger preset, the startup bench at tt at commit c05eaad
voided its run: the tank had swung 12.2 mV before the imbalance at 73.1 ns, so the start came from
noise. Runs of the startup deck with no imbalance (extracted core, scratch) showed that the tank
noise now starts to grow about 57, 68 and 51 ns after a first enable edge at tt, ss and ff, and
about 47, 53 and 44 ns after a restart, against about 72 and 50 ns at ss before. No single delay
suits every corner: given at 51 ns, the charge would decay at ss for about 15 ns before the pair
gained. The delays are now set for each corner, about 3 ns before its growth begins, and the
fixture and the startup bench's check both pick them by the supply, which tells the three corners
apart. The check itself, which voids a run that swings by 0.5 mV before the imbalance or grows to
less than 0.5 mV 8 to 12 ns after it, is unchanged.

Converter edge at the end of the qualification record
-----------------------------------------------------

The qual bench at tt with the stopped count clock gave no figure: the gate-delay measure read every
converter edge in the last 30 ns, and the last one came 2 ps before the record ended, so its CLK
edge was not in the record and the measure reported a missing output edge. The earlier run had
ended at another phase of the clock. The gate delays are now read over a window that ends one
period before the record, and a missing CLK edge inside the window still fails the run.

Trim decks without the clock qualification
------------------------------------------

The trim bench at tt at commit edffba4 gave no figure: ngspice stopped on an unknown subcircuit,
pelosc_clkq, in both decks. The trim bench is a command bench whose decks include the top level,
and its list of cells, which sets the netlist that signoff writes for it, had not been given the
new leaf when the clock qualification landed, while the span deck and the model bench's list
had. The leaf is now in the trim bench's list in both configurations that run it.

Model comparison deck without the bench lengths
-----------------------------------------------

The model bench at tt at commit 35f68a3 gave no figure: its whole-circuit comparison deck includes
the bench fixture, which since the 1 mV imbalance was added reads noise_hold, the enable time and
the imbalance delays from the bench lengths and the tank capacitance from the deck, and the
comparison deck defined none of them, so ngspice stopped on undefined parameters. The deck now
includes the bench lengths and sets the tank capacitance for its code from the benches' values
(2.53 pF at code 16, 2.92 pF at code 31). The model bench at tt then read a model error of 0.30%
and -124.1 dBc/Hz (single run, extracted core).

CI run time with the faster loop
--------------------------------

With the faster amplitude loop the benches were shortened as far as their settledness checks
allow: the osc bench from 440 to 360 ns, the first plateaus of the agc, tune and span benches by
80 ns, and the startup bench's two phases by 100 ns each. The count's clock was also stopped
once the clock is qualified, in case the quiet stages simulated faster; they did not. The CI run
of commit 8e68eaa (`time bash .ci/run` in a fresh clone with an empty HOME) had used 640 CPU
minutes, user and system of its processes, after 80 minutes on eight cores, with its fault
runs and the core configuration still to come, against 322 CPU minutes for the whole run of
commit 459fd08, because the clock qualification's 345 devices cost more than the shorter runs save.
The first CI run of this design, at commit 10429e0, stopped the trim bench after 20 minutes with
every core busy and found that the standby bench ran in no signoff run, since a goal alone runs
no bench; both were repaired before the run above. The 180-minute budget is not reached, and
ci_cpu_time stays on the pending list with this figure as its best. What is left would need a
cheaper whole-circuit simulation (a compact clock qualification, or fewer whole-circuit runs for
the mismatch rows), which no settledness check allows the benches themselves to give.

Standby goal named by its bench figure
--------------------------------------

In the CI run of commit 8e68eaa the spec check passed all 28 rows, the new standby_current row
among them, but the goals check failed: the goal named standby.idd_ua, and a signoff run names
its figures by row, spec.standby_current. The goal is removed, because the row records the same
figure at every corner.

Count of toggle stages drifting at rest
---------------------------------------

The first compact clock qualification counted twelve converter cycles with four TSPC toggle
stages, 79 MOS devices in all. In the qual bench at ff on that draft (schematic), the fourth
stage's latch node, which ended the count, rose at 51 ns and again at 59 ns, while the converter
output still crept towards mid-rail and the tank had not started. The gate stayed closed only
because the converter gave no edge to retime the request on. A scratch deck of the four stages
at ff showed the cause: once their clock rests, a TSPC stage always has a floating node, and at
85 °C a 1 fF node drifts to a threshold within 30 to 60 ns, so a resting count reached its end
after about 100 ns with no clock edge at all. The count is now a charge-step count, which has no
floating logic node and whose resting level decays away from the end of the count.

Master latch held through the gate latch
----------------------------------------

A draft with a two-latch gate held the master node through a resistor from GATEB. While the
gate latch passed a new state, the resistor still pulled the master towards the old one, so at
ss the pair settled slowly and the gate stayed half open for about 1 ns after EN fell. In a
scratch deck of the converter, the clock qualification and the divider at ss, CLK stayed 868 ps
between 10% and 90% of VDD, about three edge times. Each latch before the gate latch now has its
own clocked feedback, and only the gate latch is held from the gate drivers.

Request passed late in a low phase
----------------------------------

With the request sampled by a latch open while the converter output is high and passed to the
gate by one open while it is low, a request that changed late in a high phase reached the gate
late in the next low phase. In the same scratch deck at ss, EN fell 100 ps before a falling edge
and the gate closed about 400 ps after that edge, 50 ps before the next rising one. The request
is now retimed on the rising edge by two latches, and the gate latch opens half a period later
with a settled input, as in the first clock qualification.

Sampling latch too strong at ss
-------------------------------

Latches with an always-on feedback inverter of 0.42/1 µm were tried to save four devices. At ss
the request gate could not overwrite the sampling latch through its pass gate, so the gate never
closed after EN fell, and in the scratch deck at ss CLK_OK stayed high to the end of the record.
The feedback inverters are now clocked, so a write never fights them.

Charge-step count leaking towards its end
-----------------------------------------

The charge-step count first filled its node from VSS upwards through a transmission gate, with a
low-threshold n device as the clear. At ff and 85 °C a resting count rose from 0.36 V to 1.27 V
in 0.5 µs, past the request threshold, in a scratch deck of the clock qualification alone. An
operating point of single devices at ff showed why: a 3.36 µm pfet_01v8 leaks 50 nA with its
gate at its source, against 0.35 nA for a 4 µm nfet_01v8_lvt and 0.06 nA for a 4 µm
nfet_01v8. The count now starts at VDD and each cycle empties a step into VSS, and the clear is
the widest p device on the node, so leakage pulls a resting count back towards VDD.

Charge steps short at ss
------------------------

With a p device alone between the step capacitor and the count node, the shares at ss were
incomplete near mid-rail, where the device barely conducts at 1.62 V and -40 °C, and the count
took 18 converter cycles at ss against 10 at tt and ff, in a scratch deck of the clock
qualification driven by a square wave at each corner's frequency. A transmission gate with a
low-threshold n side, and the count from VDD downwards, gave 13, 16 and 13 cycles at tt, ss and
ff in the same deck.

Clock gate open at the operating point
--------------------------------------

The qual bench at ss on a draft whose converter enable was held up by the open gate alone gave
no figure: its operating point had the gate open and the converter on with EN low, so CLK sat at
1.07 V from the start of the record and CLK_OK was high before EN rose. The gate latch, open
while the converter output is low, could not overwrite its resistor keeper with the converter
output at mid-rail. The pull-up of the converter enable now also needs the delayed clear
released, so with EN low the converter is off, its output low and the gate latch open to the
cleared VALID.

Early EN fall after CLK_OK at ff
--------------------------------

The fourth start of the qual bench, which EN ends during the count, first ended 20 ns after its
imbalance. At ff on the TSPC draft CLK_OK rose 19.95 ns after the imbalance, so the start
qualified and the figure code refused the record, which needs that start to stay quiet. EN now
falls 16 ns after the imbalance, when the count has run between about a third (ss) and four
fifths (ff) of its way.

Tail released by the preset alone
---------------------------------

The benches gave the 1 mV imbalance at a delay picked by the supply, because the tail conducted
36 to 56 ns after EN at ss. In scratch runs of the first 130 ns after EN (extracted core) the tail
current read in the coil reached 0.5 mA 47, 66 and 42 ns after EN at tt, ss and ff. PBIAS needed
about 25 ns to fall from VDD to its level on the 20 µA from IBIAS, the preset's 55 µA then needed
about 15 ns to raise VG, and TAILG fell only after that. Three one-shot boosts on PBIAS were
tried, each a mirror of IBIAS switched by a pulse from a kit poly resistor, a MIM and a NOR gate,
all in scratch runs of the first 45 to 60 ns (extracted core):

1. A sink of w = 16 µm and a pulse of 8 to 13 ns. The tail reached 0.5 mA 14.2, 13.6 and 15.9 ns
   after EN at tt, ss and ff, but at ff the pulse ended at 8.3 ns, before VG had risen, so the
   release lay within 4 ns of its 20 ns budget.
2. A sink twice as wide and a pulse of 11 to 18 ns. The tail was released within 8 to 10 ns, but
   the boosted preset held VG at 1.5 to 1.7 V for about 10 ns, the tail carried 3 to 4 mA, and
   the tank grew from noise to 0.96 V within 25 ns at ff.
3. The same sink with the pulse halved, 6 ns (ff) to 10 ns (ss). The tail reached 0.5 mA 7.9,
   9.6 and 7.6 ns after EN, VG came back to the preset level within 10 ns of the pulse, and the
   tank noise reached 1 mV only 21 to 24 ns after EN.

The design keeps the third boost.

Restart imbalance given after the noise had grown
-------------------------------------------------

With the boost in place and the imbalance 14 ns after every enable edge, the startup bench voided
its runs at tt and ff, because the tank had swung 1.75 and 1.81 mV before the restart's
imbalance (startup bench, tt and ff, extracted core, with the hand-over below at 77 ns). While
EN is low the preset switch joins VG to the preset's diode, which discharges it only to its
threshold, so VG stood at about 0.5 V when EN rose again against 0.2 V at the first start. The
boost then drove the tail to 2.1 mA instead of 1.25 mA at tt, and the tank noise passed 0.5 mV
about 10 ns after EN.

A pull-down on VG while EN is low was tried next. The restart still drove the tail to 1.68 mA
against 1.07 mA at the first start, and the tank swung 1.25 and 0.65 mV before the imbalance at
tt and ff, so VG was not the only cause. The supply current with EN low also rose to 12.3, 22.3
and 7.65 µA at tt, ss and ff (idd_off_ua), because the OTA's input device on VG conducted in
reverse once VG sat below its source, and passed the load mirror's current to the pull-down
(startup bench, tt, ss and ff, extracted core). The pull-down was removed. The restart's
imbalance now comes 10 ns after EN, when the tail has been released at every corner (6.7 to
9.1 ns) and the tank has swung at most 0.17 mV (startup bench, commit 814510d, tt, ss and ff,
extracted core).

Hand-over brought too far forward
---------------------------------

Since the tank now grows about 40 ns sooner, the hand-over from the preset to the OTA was first
brought forward by the same amount, to 77, 92 and 62 ns after EN at tt, ss and ff. The loop then
came within 0.3% of its final amplitude 185, 206 and 166 ns after EN, only 10 to 15 ns sooner
than before, which is 107.7 ns after the hand-over at tt and 103.6 ns at ff, over the
loop_settling limit of 100 ns. The first start at ss also missed its settledness check with a
first phase of 300 ns (0.302% between its windows). Each figure comes from the startup runs with
the restart failure above. The amplitude's last approach sets these times, and it barely moves
with the hand-over. The hand-over now comes 96.8, 114.8 and 78.2 ns after EN, the loop settles
within 98.0, 93.6 and 93.3 ns of it, and both phases of the startup bench are 320 ns (startup
bench, commit 814510d, tt, ss and ff, extracted core). The margin at tt is 2 ns, against 17.9 ns
with the hand-over at 113 ns before the boost.

Operating point at fast and cold
--------------------------------

At ff, 1.98 V and -40 °C with the passives low, Newton's first steps from zero overflowed the
varactor model's cosh ("984.569 out of range for cosh", in b.xdut.xcore.x178.bcg), both gmin
steppings failed, and only source stepping found the point (scratch run of the osc deck's
operating point, extracted core). ngspice logs the overflow as an error, which voids a signoff
run although the transient after it is sound. With EN low the pair and the tail are off, and
the tank lines float on leakage at about 0.02 V (tt) to 0.16 V (ff and cold). The fixture now
sets a nodeset of 0.1 V on TANKP, TANKN and CT, which every bench, the trim decks and the model
bench's comparison deck include. Nodesets of 0, 0.1, 0.165 and 0.3 V all removed the overflow,
but none let a gmin stepping converge. Source stepping still finds the point after a warning of
a singular matrix at a varactor's inner node, and ngspice reports no error.

Startup bench over its time-out
-------------------------------

The first startup runs with the boost, at 801 ns, gave no figure at tt, ss and ff, because
ngspice had not finished after the bench's 30 minutes with every core of the machine busy. A run
of the deck before the boost stopped the same way on that machine. With both phases at 320 ns
the deck still took 34.6 to 35.2 CPU minutes (startup bench, commit 814510d, tt, ss and ff), so
those runs were made with a time-out three times as long.

Osc bench not shortened by the earlier start
--------------------------------------------

The boost brings the first cycle about 40 ns sooner, but the amplitude's last approach sets the
osc bench. At tt its windows agree within 0.184% from a stop of 300 ns, while the planted fault
replica_tap at ss still differed by 0.398% at 360 ns (osc bench of the patched copy, commit
814510d, ss, extracted core), against 0.399% before the boost. Its gap shrank from 0.949% at
300 ns by about a quarter every 20 ns, so the osc bench now ends at 400 ns, where the fault's
windows agree within 0.226% and it reads -17.48% (osc bench of the patched copy, commit f455010,
ss, extracted core). An osc run at tt also
took 976 CPU seconds against 934 for the same bench before the boost, run side by side (commits
814510d and 3a722c5, tt), because the oscillation, which needs the most time points, starts
sooner.

Pending row left after its fault was caught
-------------------------------------------

The CI run of the commit that lengthened the osc bench to 400 ns ended SIGNOFF FAIL after
6650 s: its faults check caught replica_tap at every corner, but the pending list still held
the row for that fault's miss at ss, and signoff fails a pending row under which nothing fails
("nothing fails under the pending row pelosc:faults:replica_tap: remove the row"). The spec check
had passed all 30 rows. The row was removed with the merge of the startup and qualification
decks.

A 20 ps step everywhere
-----------------------

The first cut of the shared time step set 20 ps for every whole-circuit deck. Against 10 ps at
tt, ss and ff, the startup bench's loop settling at ff moved from 89.8 to 94.7 ns against a
limit of 100 ns, the model's agreement at tt from 0.305% to 0.216%, taking the whole frequency
shift of the step, and the top bench's count at ff from +0.55 to -0.42, a count lost as the
gate's phase moved (single runs of commits 4ac561a to a517e9f with the circuit of commit
3a722c5, extracted core; the 10 ps figures at ss and ff from the CI run of commit 8e68eaa).
Those benches keep 10 ps, and so does the agc bench, whose run took 27.9 CPU minutes at 20 ps
against 28.2 at 10 ps. The osc bench and the trim decks run at 20 ps, and the standby bench at
100 ns (design document "Time step").

Loop settling at fast and cold
------------------------------

The startup bench at the six crossings (commit e8524a7, extracted core) found the loop settling
101.2 ns after its hand-over at ff with 1.98 V, -40 °C and low passives, against 100 ns, and
99.25 ns at ss with 1.98 V and -40 °C. At the locked corners it is 97.0, 95.8 and 91.4 ns at
tt, ss and ff. The hand-over was brought forward with the start-up boost (resistor l=170 to
l=145, design failures, "Hand-over brought too far forward"), which left 3 ns of margin at tt,
and the high supply brings it further forward (67.2 ns after EN at fast and cold, 78.2 ns at
ff), while the amplitude's last approach stays about 168 ns after EN. At ff with 1.98 V, 85 °C
and high passives the first start was not settled within the bench's 320 ns (0.412% between
its windows), with the hand-over at 132.9 ns. The first lever is the hand-over resistor back at
l=170, which must then be run at the locked corners, at the crossings and under the planted
faults, since the osc bench's stop was set by replica_tap's approach; it stays on the pending
list until then.

CI run time after the compact qualification
-------------------------------------------

With the compact clock qualification, the 20 ps step for the osc bench and the trim decks, and
one deck for the start-up and the clock qualification, the CI run of commit 63ea00d took 834 CPU
minutes and 131.6 minutes of wall time on eight cores, in a fresh clone with an empty HOME and
nothing else on the machine, against the 180 CPU minutes planned. This machine runs ngspice about
2.2 times slower than the one of the earlier record (the osc run of commit 3a722c5 took 826 s
here against 348 s there), so the run is about half of the earlier 710 CPU minutes once scaled.
The earlier start saved nothing, since the amplitude's last approach sets the bench lengths, and
the osc bench grew from 360 to 400 ns for the planted fault replica_tap at ss. The tune (35.5
CPU minutes at tt), trim (47.0), top (25.6), startup (23.6) and agc (20.5) runs remain over the
10-minute ceiling of a single run, and ci_cpu_time stays on the pending list.

CI over its time limit
----------------------

The project's CI stopped its run of commit 8baf24b at its two-hour limit, while signoff checked
the core configuration's rules after signing off `signoff/pelosc.toml`: the same run had taken
131.6 minutes here. A profile of the osc deck of commit 63ea00d, cut to 80 ns, showed where the
time went. The core's 32 varactor fingers, each a behavioural charge with log(cosh) terms
evaluated at every Newton step, took about as long as the rest of the circuit, while the 40
fingers of the clock-tree buffer and the divider cost a few percent each. The extracted core
now merges the fingers of each line into one instance with m=16 (`layout/merge_fingers.py`),
which ngspice evaluates once and which takes the charge of 16 fingers within 1e-6 on a driven
line; the model's own multiplier vm=16 was tried first and moved it by 1.2%,
so it was dropped. The osc cut then ran 38 to 47% faster, and the CI run of commit 0d597d8 took
412 CPU minutes and 73.1 minutes on eight cores. Merged fingers share one mismatch draw, so the
varactors' share of a line's mismatch is four times that of separate fingers, and the mismatch
seeds draw other values than before.

Converter output stage at slow transistors and low passives
-----------------------------------------------------------

The osc bench at the crossing ss_rc_low (ss, 1.62 V, -40 °C, resistors and capacitors low,
commit e2cfa6b, extracted core) read a duty cycle of 46.39% at the clock-tree input, against the
47 to 53% of the duty row, while the locked ss corner read 49.08%. The tank crossed zero at
50.00%, and the inverter input lay below the replica's threshold for 50.41% of each period, but
the converter's own output (CONV) read 46.71% and peaked at 1.464 V on the 1.62 V supply. Low MIM
raises the frequency to 1.06 GHz, and low poly resistance narrows the swing at the inverter input
to 0.33 to 1.12 V (0.27 to 1.20 V at ss), so the three-unit inverter no longer reached the rail
in its high phase and its slow rise cut the high time. Scratch decks of the same bench with the
mixed passives read 47.90% (resistors low, capacitors high) and 48.13% (resistors high,
capacitors low). The locked ss corner pairs slow transistors with high passives, the lowest
frequency, and the osc bench had not been run at the crossings since commit 1135c6b.

Scratch runs of the osc deck with a changed converter at tt, ss, ff and ss_rc_low compared four
levers. A P/N ratio of 2.25 in the inverter and its replica gave 49.23% at ss_rc_low but 51.35%
at tt, and a fourth inverter unit gave only 47.60% at ss_rc_low. A larger load resistor between
the pair's output and the mirror node widens the swing itself: 10.9 kΩ gave 48.87% and 14.9 kΩ
49.59%, with 50.18%, 50.52% and 49.91% at tt, ss and ff, and 21 kΩ gave 50.01% at ss_rc_low but
pushed the locked corners apart (49.63% to 50.73%). The resistor is now 14.9 kΩ (l=14), which
gives 0.22 to 1.27 V at the inverter input at ss_rc_low and a CONV peak of 1.608 V. The same
scratch decks then read 49.25% (ff_rc_high) to 50.49% (ss_1v98_cold) at the other crossings,
and 50.17% and 49.98% with the mixed passives. The clock-tree buffer's own output, which no row
judges, moved from 41.8% to 47.8% at ss_rc_low.

At commit 2ec4052 (extracted core), the osc bench read 50.18%, 50.52% and 49.91% at tt, ss and
ff, with 10 mismatch seeds from 49.73 to 50.90%, 49.82 to 51.13% and 49.44 to 50.67%, and
`signoff run signoff/pelosc_crossing.toml` read 49.59% at ss_rc_low with seeds from 48.67 to
50.19%. That configuration keeps the crossing as a duty row, nominal and under mismatch, in
every CI run. The startup bench at tt, ss and ff met every clock row with the wider swing (no
runt, a longest mid-rail stay of 1.088 edge times at ss). The CI run of commit a9fdd4b gave the
same duty figures to the last printed digit.

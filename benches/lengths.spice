* pelosc bench lengths

* Every bench holds its first plateau until the amplitude loop has settled
* from the start-up, so these lengths follow the loop's last approach: the loop
* comes within 0.3% of its final amplitude about 190 ns after a first enable edge at tt
* and about 25 ns later at ss, and each figure is read over windows after that. Only
* plain values go here, because benches/lengths.py reads them for the trim decks
* and the startup bench's imbalance check.

* enable edge of every bench, and the hold of each tank noise value
.param enable = 1n
.param noise_hold = 200p

* start-up imbalance, given when the pair has gain
* The tail carries half its current 8 to 10 ns after EN rises at tt, ss and ff. At a first
* start the tank noise reaches 0.5 mV about 20 ns after EN. At a restart VG begins from the
* preset diode's threshold, so the boost drives the tail harder and the noise reaches 0.5 mV
* about 10 ns after EN, and the imbalance comes earlier.
.param kick_delay = 14n
.param restart_kick_delay = 10n

* osc bench, two 60 ns windows at the end
* The planted fault replica_tap, whose amplitude at ss is 17% low, needs 390 ns: its windows
* were 0.398% apart at 360 ns, and the gap shrinks by a quarter every 20 ns.
.param osc_stop = 400n

* startup bench, on, off for 100 ns and on again, then the clock qualification's starts
* The third start follows a 20 ns EN-low pulse and runs past CLK_OK and a whole DIV8 pulse.
* The fourth follows another such pulse and is ended while the cycle count runs, 16 ns after
* its imbalance, and the record goes on with EN low to show that nothing moves.
.param startup_on = 320n
.param startup_off = 100n
.param startup_again = 320n
.param startup_pulse = 20n
.param startup_third = 110n
.param startup_early = 16n
.param startup_after = 50n

* agc bench, VREF steps of 5% up and back down
.param agc_first = 300n
.param agc_step = 200n
* then VREF steps that start the loop 25% above and 25% below its new level
.param agc_large = 160n

* tune bench, 0.2 V steps and the repeated point after the largest step
.param tune_first = 300n
.param tune_plateau = 150n
.param tune_repeat = 250n

* span bench on the core configuration, Vctrl at both ends
.param span_first = 340n
.param span_second = 340n

* whole-circuit bench, START once the loop has settled
* READY is timed from TCK alone and falls 744 ns after START at every corner.
.param top_start = 221n
.param top_stop = 975n

* trim staircase, two decks split at code 16
.param trim_first = 260n
.param trim_vctrl = 120n
.param trim_plateau = 72n
.param trim_carry = 100n
.param trim_reach = 120n

* standby bench, EN low throughout
* The standby deck holds each noise value for 10 ns instead, because nothing
* oscillates and every new value is a time point.
.param standby_stop = 2u
.param standby_noise_hold = 10n

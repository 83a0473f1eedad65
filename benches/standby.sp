pelosc standby bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.53p
.include benches/fixture.spice
.param noise_hold = {standby_noise_hold}

* EN held low throughout
VEN ens 0 0
REN ens en 50

* untrimmed code 16, Vctrl at mid range
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
RT0 t0 trim0 1k
RT1 t1 trim1 1k
RT2 t2 trim2 1k
RT3 t3 trim3 1k
RT4 t4 trim4 1k
VCT vcs 0 0.9
RCT vcs vctrl 1k
VRF vrs 0 0.3
RRF vrs vref 1k

* Nothing oscillates, so the bench takes a long step of its own. The operating point is not
* trusted for the idle current, since a failed one leaves the latches undefined.
.include benches/step.spice
.tran {standby_max_step} {standby_stop} 0 {standby_max_step}
.control
save v(vdd) v(en) vsup#branch
run
let vdd = v(vdd)
let en = v(en)
let idd = -vsup#branch
set wr_singlescale
set wr_vecnames
wrdata wave.txt vdd en idd
.endc
.end

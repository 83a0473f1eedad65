pelosc agc bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.53p
.include benches/fixture.spice

* enable edge
VEN ens 0 pulse(0 {vdd} {enable} 100p 100p 1 2)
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

* VREF steps of 5% up and back down, each held for five loop time constants
* Then a step to 0.24 V and one to 0.32 V start the loop 25% above and 25%
* below its new level, and each is held to show the recovery.
VRF vrs 0 pwl(0 0.3 {agc_first} 0.3 {agc_first+1n} 0.315 {agc_first+agc_step} 0.315
+ {agc_first+agc_step+1n} 0.3 {agc_first+2*agc_step} 0.3
+ {agc_first+2*agc_step+1n} 0.24 {agc_first+2*agc_step+agc_large} 0.24
+ {agc_first+2*agc_step+agc_large+1n} 0.32 {agc_first+2*agc_step+2*agc_large} 0.32)
RRF vrs vref 1k

.include benches/step.spice
.tran {agc_max_step} {agc_first+2*agc_step+2*agc_large} 0 {agc_max_step}
.control
save v(xdut.tankp) v(xdut.tankn) v(vref)
run
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn vref
.endc
.end

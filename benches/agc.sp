pelosc agc bench
.include circuits/pelosc.spice
.include benches/fixture.spice

* enable edge after 1 ns
VEN ens 0 pulse(0 {vdd} 1n 100p 100p 1 2)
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
* below its new level, and each is held for 160 ns to show the recovery.
VRF vrs 0 pwl(0 0.3 380n 0.3 381n 0.315 580n 0.315 581n 0.3 780n 0.3 781n 0.24 940n 0.24
+ 941n 0.32 1100n 0.32)
RRF vrs vref 1k

.tran 10p 1100n 0 10p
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

pelosc span bench
.include circuits/pelosc.spice
.include benches/fixture.spice

* enable edge after 1 ns
VEN ens 0 pulse(0 {vdd} 1n 100p 100p 1 2)
REN ens en 50

* code 31, the thinnest fine span
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VT4 t4 0 {vdd}
RT0 t0 trim0 1k
RT1 t1 trim1 1k
RT2 t2 trim2 1k
RT3 t3 trim3 1k
RT4 t4 trim4 1k
VRF vrs 0 0.3
RRF vrs vref 1k

* Vctrl at the two ends of its range
* The step moves the tank's loss by about 5%, so the loop resettles for about
* 100 ns before the second plateau's two 50-cycle windows.
VCT vcs 0 pwl(0 0.3 420n 0.3 421n 1.5 760n 1.5)
RCT vcs vctrl 1k

* a fixed step, as in the tune bench
.tran 10p 760n 0 10p
.control
save v(xdut.tankp) v(xdut.tankn) v(vcs) v(vdd)
run
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let vctrl = v(vcs)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn vctrl vdd
.endc
.end

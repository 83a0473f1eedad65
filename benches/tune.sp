pelosc tune bench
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

* Vctrl staircase, 0.3 to 1.5 V in 0.2 V steps, then 0.9 V again
* The repeated point follows the largest step, so it is held longest.
VCT vcs 0 pwl(0 0.3 380n 0.3 381n 0.5 530n 0.5 531n 0.7 680n 0.7 681n 0.9 830n 0.9
+ 831n 1.1 980n 1.1 981n 1.3 1130n 1.3 1131n 1.5 1280n 1.5 1281n 0.9 1530n 0.9)
RCT vcs vctrl 1k

* a fixed step, since the integrator moves the frequency by (w h)^2/12
.tran 10p 1530n 0 10p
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

pelosc startup bench
.include circuits/pelosc.spice
.include benches/fixture.spice

* enable at t = 0, off at 450 ns and on again at 550 ns
VEN ens 0 pwl(0 0 100p {vdd} 450n {vdd} 450.1n 0 550n 0 550.1n {vdd})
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

.tran 10p 1000n 0 10p
.control
save v(xdut.tankp) v(xdut.tankn) v(en) v(vdd) v(xdut.xagc.vg) v(xdut.xagc.presetting) vsup#branch
run
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let en = v(en)
let vdd = v(vdd)
let preset = v(xdut.xagc.vg)
let presetting = v(xdut.xagc.presetting)
let idd = -vsup#branch
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn en vdd preset presetting idd
.endc
.end

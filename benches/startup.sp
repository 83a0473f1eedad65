pelosc startup bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.53p
.include benches/fixture.spice

* enable, off and on again
.param startup_fall = {enable+startup_on}
.param startup_rise = {enable+startup_on+startup_off}
.param startup_stop = {enable+startup_on+startup_off+startup_again}
VEN ens 0 pwl(0 0 {enable} 0 {enable+100p} {vdd} {startup_fall} {vdd} {startup_fall+100p} 0
+ {startup_rise} 0 {startup_rise+100p} {vdd})

* the same imbalance at the restart
IKICKAGAIN xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {startup_rise+restart_kick_delay} 10p 10p 30p 1)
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

.include benches/step.spice
.tran {startup_step} {startup_stop} 0 {startup_step}
.control
save v(xdut.tankp) v(xdut.tankn) v(en) v(vdd) v(xdut.xagc.vg) v(xdut.xagc.presetting) vsup#branch
save l.xdut.xcoil.l1#branch l.xdut.xcoil.l2#branch
run
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let en = v(en)
let vdd = v(vdd)
let preset = v(xdut.xagc.vg)
let presetting = v(xdut.xagc.presetting)
let idd = -vsup#branch
* The tail's own devices are renumbered in the extracted core, so the tail current is read
* in the coil, whose two halves carry it from CT to the pair. It excludes the charge that
* goes into the centre-tap decoupling.
let tail = l.xdut.xcoil.l2#branch - l.xdut.xcoil.l1#branch
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn en vdd preset presetting idd tail
.endc
.end

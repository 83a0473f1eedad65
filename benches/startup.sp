pelosc startup and clock qualification bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.53p
.include benches/fixture.spice

* enable, off and on again, then two restarts after 20 ns EN-low pulses
.param startup_fall = {enable+startup_on}
.param startup_rise = {startup_fall+startup_off}
.param third_fall = {startup_rise+startup_again}
.param third_rise = {third_fall+startup_pulse}
.param fourth_fall = {third_rise+startup_third}
.param fourth_rise = {fourth_fall+startup_pulse}
.param early_fall = {fourth_rise+restart_kick_delay+startup_early}
.param startup_stop = {early_fall+startup_after}
VEN ens 0 pwl(0 0 {enable} 0 {enable+100p} {vdd} {startup_fall} {vdd} {startup_fall+100p} 0
+ {startup_rise} 0 {startup_rise+100p} {vdd} {third_fall} {vdd} {third_fall+100p} 0
+ {third_rise} 0 {third_rise+100p} {vdd} {fourth_fall} {vdd} {fourth_fall+100p} 0
+ {fourth_rise} 0 {fourth_rise+100p} {vdd} {early_fall} {vdd} {early_fall+100p} 0)
REN ens en 50

* the same imbalance at each restart, whose bias nodes are still charged
IKICKAGAIN xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {startup_rise+restart_kick_delay} 10p 10p 30p 1)
IKICKTHIRD xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {third_rise+restart_kick_delay} 10p 10p 30p 1)
IKICKFOURTH xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {fourth_rise+restart_kick_delay} 10p 10p 30p 1)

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

* tester input load on CLK_OK
COK clk_ok 0 5f

.include benches/step.spice
.tran {startup_max_step} {startup_stop} 0 {startup_max_step}
.control
save v(xdut.tankp) v(xdut.tankn) v(en) v(vdd) v(xdut.xagc.vg) v(xdut.xagc.presetting) vsup#branch
save l.xdut.xcoil.l1#branch l.xdut.xcoil.l2#branch
save v(xdut.conv) v(clk) v(xdut.clktree) v(div8) v(clk_ok)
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
let conv = v(xdut.conv)
let clk = v(clk)
let clktree = v(xdut.clktree)
let div8 = v(div8)
let clk_ok = v(clk_ok)
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn en vdd preset presetting idd tail conv clk clktree div8 clk_ok
.endc
.end

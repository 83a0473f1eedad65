pelosc tune bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.92p
.include benches/fixture.spice

* enable edge
VEN ens 0 pulse(0 {vdd} {enable} 100p 100p 1 2)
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
.param tune_step1 = {tune_first}
.param tune_step2 = {tune_first+tune_plateau}
.param tune_step3 = {tune_first+2*tune_plateau}
.param tune_step4 = {tune_first+3*tune_plateau}
.param tune_step5 = {tune_first+4*tune_plateau}
.param tune_step6 = {tune_first+5*tune_plateau}
.param tune_step7 = {tune_first+6*tune_plateau}
.param tune_stop = {tune_first+6*tune_plateau+tune_repeat}
VCT vcs 0 pwl(0 0.3 {tune_step1} 0.3 {tune_step1+1n} 0.5 {tune_step2} 0.5 {tune_step2+1n} 0.7
+ {tune_step3} 0.7 {tune_step3+1n} 0.9 {tune_step4} 0.9 {tune_step4+1n} 1.1 {tune_step5} 1.1
+ {tune_step5+1n} 1.3 {tune_step6} 1.3 {tune_step6+1n} 1.5 {tune_step7} 1.5
+ {tune_step7+1n} 0.9 {tune_stop} 0.9)
RCT vcs vctrl 1k

* a fixed step, since the integrator moves the frequency by (w h)^2/12
.include benches/step.spice
.tran {tune_max_step} {tune_stop} 0 {tune_max_step}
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

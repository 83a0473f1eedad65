pelosc span bench
.include circuits/pelosc.spice

* leaves that the core configuration does not list, as schematics
.include circuits/pelosc_coil.spice
.include circuits/pelosc_tank_caps.spice
.include circuits/pelosc_amp_det.spice
.include circuits/pelosc_agc.spice
.include circuits/pelosc_bias.spice
.include circuits/pelosc_cml2cmos.spice
.include circuits/pelosc_clkq.spice
.include circuits/pelosc_div8.spice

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

* Vctrl at the two ends of its range
* The step moves the tank's loss by about 5%, so the loop resettles for about
* 100 ns before the second plateau's two 50-cycle windows.
VCT vcs 0 pwl(0 0.3 {span_first} 0.3 {span_first+1n} 1.5 {span_first+span_second} 1.5)
RCT vcs vctrl 1k

* a fixed step, as in the tune bench
.include benches/step.spice
.tran {span_max_step} {span_first+span_second} 0 {span_max_step}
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

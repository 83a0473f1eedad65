pelosc osc bench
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
VRF vrs 0 0.3
RRF vrs vref 1k

.include benches/step.spice
.tran {max_step} {osc_stop} 0 {max_step}
.control
save v(xdut.tankp) v(xdut.tankn) v(clk) v(vref) v(vdd)
run
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let clk = v(clk)
let vref = v(vref)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata wave.txt tankp tankn clk vref vdd
.endc
.end

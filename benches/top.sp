pelosc whole-circuit bench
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

* tester: 50 MHz TCK, reset, test mode, 16-cycle gate
VTCK tcks 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
RTCK tcks tck 50
VRST rsts 0 pwl(0 0 20n 0 20.2n {vdd})
RRST rsts rst_n 50
VTEN tens 0 {vdd}
RTEN tens test_en 50
VGS gss 0 0
RGS gss gate_sel 50

* START rises once the loop has settled and is held high, as a tester handshake does
VSTA stas 0 pwl(0 0 {top_start} 0 {top_start+200p} {vdd})
RSTA stas start 50

* test-mode logic, compiled by Verilator
abridge_in [tck div8 rst_n test_en start gate_sel gate_sel gate_sel]
+ [tck_d clk_div_d rst_n_d test_en_d start_d gate_sel2_d gate_sel1_d gate_sel0_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ameter [gate_sel2_d gate_sel1_d gate_sel0_d start_d test_en_d rst_n_d clk_div_d tck_d]
+ [ready_d so_d] meter
.model meter d_cosim simulation="$ROOT/build/rtl/freq_meter_cosim.so" delay=10p
abridge_out [ready_d so_d] [ready so] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* tester input load on the outputs
CRDY ready 0 5f
CSO so 0 5f

.include benches/step.spice
.tran {top_max_step} {top_stop} 0 {top_max_step}
.control
save v(clk) v(tck) v(ready) v(so) v(start) v(vdd) i(vsup) v(xdut.tankp) v(xdut.tankn) v(vref)
run
let clk = v(clk)
let tck = v(tck)
let ready = v(ready)
let so = v(so)
let start = v(start)
let vdd = v(vdd)
let idd = -i(vsup)
let tankp = v(xdut.tankp)
let tankn = v(xdut.tankn)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata wave.txt clk tck ready so start vdd idd tankp tankn vref
.endc
.end

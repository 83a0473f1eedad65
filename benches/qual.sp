pelosc clock qualification bench
.include circuits/pelosc.spice
.include benches/lengths.spice
.param tank_cap = 2.53p
.include benches/fixture.spice

* first start at 1 ns, a restart after 100 ns low and one after a 20 ns EN-low pulse
* A fourth start after another 20 ns low is ended 16 ns after its imbalance, while the cycle
* count runs and before CLK_OK can rise.
.param third_end = 515n
.param fourth_start = {third_end + 20.1n}
.param fourth_end = {fourth_start + restart_kick_delay + 16n}
VEN ens 0 pwl(0 0 {enable} 0 {enable+100p} {vdd} 160n {vdd} 160.1n 0 260n 0 260.1n {vdd}
+ 400n {vdd} 400.1n 0 420n 0 420.1n {vdd} {third_end} {vdd} {third_end+100p} 0
+ {fourth_start-100p} 0 {fourth_start} {vdd} {fourth_end} {vdd} {fourth_end+100p} 0)
REN ens en 50

* the same imbalance at each restart, whose bias nodes are still charged
IKICK2 xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {260.1n+restart_kick_delay} 10p 10p 30p 1)
IKICK3 xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {420.1n+restart_kick_delay} 10p 10p 30p 1)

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

* the same imbalance at the start that EN ends early
IKICK4 xdut.tankn xdut.tankp pulse(0 {tank_cap*1m/40p} {fourth_start+restart_kick_delay} 10p 10p 30p 1)

.include benches/step.spice
.tran {qual_step} 610n 0 {qual_step}
.control
save v(en) v(vdd) v(xdut.conv) v(clk) v(xdut.clktree) v(div8) v(clk_ok)
run
let en = v(en)
let vdd = v(vdd)
let conv = v(xdut.conv)
let clk = v(clk)
let clktree = v(xdut.clktree)
let div8 = v(div8)
let clk_ok = v(clk_ok)
set wr_singlescale
set wr_vecnames
wrdata wave.txt en vdd conv clk clktree div8 clk_ok
.endc
.end

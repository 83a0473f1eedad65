Frequency meter d_cosim check

* Tester and oscillator stimuli
vtck   tck_a   0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vdiv   div_a   0 pulse(0 1.8 3n 50p 50p 3.95n 8n)
vrst   rst_a   0 pwl(0 0 100n 0 100.05n 1.8)
vten   ten_a   0 dc 1.8
vstart start_a 0 pwl(0 0 215n 0 215.05n 1.8 300n 1.8 300.05n 0)
vgate  gate_a  0 dc 0

* Logic
abridge_in [tck_a div_a rst_a ten_a start_a gate_a gate_a gate_a]
+ [tck clk_div rst_n test_en start gate_sel2 gate_sel1 gate_sel0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

ameter [gate_sel2 gate_sel1 gate_sel0 start test_en rst_n clk_div tck] [ready so] meter
.model meter d_cosim simulation="build/rtl/freq_meter_cosim.so" delay=10p

abridge_out [ready so] [ready_a so_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10p t_fall=10p
rready ready_a 0 1meg
rso    so_a    0 1meg

.control
set num_threads=1
tran 50p 1.1u

* Find the readout window
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(ready_a)=0.9 rise=1
meas tran t_fall when v(ready_a)=0.9 fall=1
if t_rise lt 0 or t_fall lt t_rise
  echo cosim_check: READY did not pulse
  quit 1
end
let cycles = (t_fall - t_rise) / 20n
echo cosim_check: READY high for $&cycles TCK cycles
if abs(cycles - 12) gt 0.1
  echo cosim_check: READY must be high for 12 cycles
  quit 1
end

* Read SO in the middle of each bit, MSB first
let count = 0
let index = 0
while index < 12
  let t_bit = t_rise + (index + 0.5) * 20n
  meas tran level find v(so_a) at=$&t_bit
  let count = 2 * count + (level gt 0.9)
  let index = index + 1
end
echo cosim_count = $&count

* Expect 16 * 20 ns * 125 MHz = 40
if abs(count - 40) gt 1
  echo cosim_check: count out of range (expected 40)
  quit 1
end
quit 0
.endc
.end

# Frequency meter timing constraints

current_design freq_meter

# Define the clocks
set tck_period 20.0
set clk_div_period 6.67

create_clock -name tck -period $tck_period [get_ports TCK]
create_clock -name clk_div -period $clk_div_period [get_ports CLK_DIV]

# Bound the Gray count and the gate across the domains
# A Gray count is read within one count only if its bits reach the TCK
# synchroniser within one CLK_DIV period, so every data path between the
# domains is held to that period from clock pin to data pin. OpenSTA spells
# -datapath_only as -ignore_clock_latency.
set_max_delay $clk_div_period -ignore_clock_latency \
  -from [get_clocks clk_div] -to [get_clocks tck]
set_max_delay $clk_div_period -ignore_clock_latency \
  -from [get_clocks tck] -to [get_clocks clk_div]

# Leave the rest of each crossing untimed
# Hold between the domains has no meaning, and the counter clear is released
# only while the counter holds zero, so its recovery and removal are waived.
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks tck]
set_false_path -hold -from [get_clocks tck] -to [get_clocks clk_div]
set_false_path -from [get_clocks tck] -to [all_registers -clock clk_div -async_pins]

# Time the tester ports against TCK
set io_delay [expr {0.3 * $tck_period}]
set tester_inputs [get_ports {RST_N TEST_EN START GATE_SEL[*]}]
set tester_outputs [get_ports {SO READY}]

set_input_delay $io_delay -clock tck $tester_inputs
set_output_delay $io_delay -clock tck $tester_outputs

# Set the port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

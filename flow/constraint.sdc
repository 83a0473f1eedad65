# Frequency meter timing constraints

current_design freq_meter

# Define the clocks
set tck_period 20.0
set clk_div_period 6.67

create_clock -name tck -period $tck_period [get_ports TCK]
create_clock -name clk_div -period $clk_div_period [get_ports CLK_DIV]

# Leave every crossing untimed. The gate enters CLK_DIV through two
# flip-flops, the count returns as a Gray code through two more, and the
# counter clear is released only while the counter holds zero.
set_clock_groups -asynchronous -group [get_clocks tck] -group [get_clocks clk_div]

# Time the tester ports against TCK
set io_delay [expr {0.3 * $tck_period}]
set tester_inputs [get_ports {RST_N TEST_EN START GATE_SEL[*]}]
set tester_outputs [get_ports {SO READY}]

set_input_delay $io_delay -clock tck $tester_inputs
set_output_delay $io_delay -clock tck $tester_outputs

# Set the port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# OpenROAD flow configuration for the frequency meter

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = freq_meter
export DESIGN_NICKNAME = freq_meter
export PLATFORM = sky130hd

# Read the SystemVerilog through slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/freq_meter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave mapping to the flow's own ABC pass
# Give ABC the CLK_DIV period in ps. The flow would otherwise take the
# first -period in the SDC, which is the slower TCK and in ns.
export SYNTH_ARGS = -noabc
export ABC_CLOCK_PERIOD_IN_PS = 6670

# Load the slow and fast corners
SKY130_HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the core from the cell area
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Set the repair margins
# The sign-off timing adds a 5% derate that the flow does not apply, so
# setup and hold are repaired to 0.1 ns rather than to zero.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fix the router seed
export OR_SEED = 42

# Controller on sky130hd
CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = controller
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(abspath $(CONFIG_DIR)../rtl/controller.sv)
export SDC_FILE           = $(CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC wants picoseconds, and would otherwise take the SDC's 125 ns as 125 ps.
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Timing corners (both files exist in the PDK as named)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40

# Run
export OR_SEED   = 1
export NUM_CORES = 2

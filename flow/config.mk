FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sequencer
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(PROJECT_DIR)/rtl/trim_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TERNEG_SDC = $(FLOW_DIR)/constraint.sdc

# The stock rule reads the SDC's period in ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets follow the clock tree, so timing repair after CTS runs from the hook once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2

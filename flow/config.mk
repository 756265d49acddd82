# DESIGN
FLOW_FOLDER := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = siecar_search_macro
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_FOLDER)/../rtl/siecar_clock_gate.sv $(FLOW_FOLDER)/../rtl/siecar_search.sv $(FLOW_FOLDER)/../rtl/siecar_search_macro.sv
export SDC_FILE      = $(FLOW_FOLDER)/siecar_search.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC reads the first clock's period (1000 ns) as picoseconds. It is given
# the carrier's 10 ns instead, the shorter of the two periods.
export ABC_CLOCK_PERIOD_IN_PS = 10000
export ABC_AREA = 1

# CORNERS
LIBERTY_FOLDER = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_FOLDER)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 2

# TIMING REPAIR
# The stock repair after the tree is replaced by flow/post_cts.tcl, which
# reads the SDC again once the clocks are propagated. SDC_FILE is unset in
# that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl
export SIECAR_SDC             = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.1

# ==============================================================================
# config.mk  ORFS configuration of trimreg on sky130hd
# ==============================================================================
TRIMREG_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(realpath $(TRIMREG_FLOW)/../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = trimreg
export DESIGN_NICKNAME    = trimreg
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/logic/trimreg.sv
export SDC_FILE           = $(TRIMREG_FLOW)/trimreg.sdc
export SYNTH_HDL_FRONTEND = slang

# 32.768 kHz leaves ABC nothing to speed up: map for area.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 30517578

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# Every step loads both corners, so that repair sees setup at slow and hold at
# fast. The kit's sign-off corners enclose the macro's 0-70 C and 1.6-1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, so that it stays met after extraction at the end.
export SETUP_SLACK_MARGIN = 0
export HOLD_SLACK_MARGIN  = 0.1

# Repair after the tree waits for the hook, which first moves the port budgets
# onto the built tree. SDC_FILE is unset in that step, so the hook gets its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TRIMREG_FLOW)/post_cts.tcl
export TRIMREG_SDC            = $(SDC_FILE)

# worst slack of each corner
export POST_FINAL_REPORT_TCL  = $(TRIMREG_FLOW)/corner_slack.tcl

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# fixed detailed-routing seed
export OR_SEED   = 1
export NUM_CORES = 3

# ============================================================================
# config.mk  OpenROAD-flow-scripts design of the calibration logic
# ============================================================================
# flow/run.sh gives this file as DESIGN_CONFIG to $FLOW_HOME/Makefile. Paths
# count from the project's root, found from this file's own place.

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = wta_cal
export DESIGN_NICKNAME = wta_cal

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
# The RTL casts with 5'(x), which Yosys's read_verilog -sv can't parse:
# the slang front end built into Yosys reads it.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/wta_cal.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/wta_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs setup at the slow corner and hold at the fast one. At
# 1.60 V the cells are slower cold than hot (ss_n40C is the slow one), and
# at 1.95 V faster cold (ff_n40C). The platform's typical Liberty stays the
# synthesis library.
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# About 160 cells and 2,100 um2 after synthesis, 50 of them registers: a
# 70 um core holds them at about 45% density. A 50 um core (85%) failed
# legalisation after the clock tree.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
# The flow's own arguments (the seed, 64 iterations at most), plus
# -no_pin_access: the router takes the pin access points that global
# routing computed and stored, instead of a second search of a minute
# (the same routes, violation for violation, in a third of the time).
export OR_SEED             = 1
export DETAILED_ROUTE_ARGS = -no_pin_access -or_seed $(OR_SEED) \
                             -droute_end_iter 64 -verbose 1

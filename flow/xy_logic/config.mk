# ============================================================================
# config.mk  OpenROAD-flow-scripts design of the detector's logic
# ============================================================================
# flow/xy_logic/run.sh gives this file as DESIGN_CONFIG to
# $FLOW_HOME/Makefile. Paths count from the project's root, two levels
# above this file.

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export PLATFORM        = sky130hd
export DESIGN_NAME     = xy_logic
export DESIGN_NICKNAME = xy_logic

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
# The slang front end reads the casts of wta_cal (5'(x)), as in flow/config.mk.
# SKY130_CLOCK_GATE makes clock_gate the library's dlclkp_1, which slang
# finds among the Liberty cells that synthesis reads first.
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/xy_logic.sv \
                            $(PROJECT_ROOT)/rtl/wta_cal.sv \
                            $(PROJECT_ROOT)/rtl/xy_readout.sv \
                            $(PROJECT_ROOT)/rtl/clock_gate.sv
export VERILOG_DEFINES    = -D SKY130_CLOCK_GATE
export SDC_FILE           = $(PROJECT_ROOT)/flow/xy_logic/xy_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Setup is repaired at ss_n40C_1v60 and hold at ff_n40C_1v95, the slow and
# fast corners of flow/config.mk.
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# About 520 cells and 7,400 um2 when routed: a 125 um core holds them at
# about 48% density, close to the 45% at which flow/config.mk places
# wta_cal. In a 130 um core the router's re-check of the final layout left
# one li1 marker at a buffer's pin via, which moved away with the re-check's
# tile origin and which KLayout did not flag, so the core was resized
# rather than the count changed.
export DIE_AREA  = 0 0 135 135
export CORE_AREA = 5 5 130 130

# ----------------------------------------------------------------------------
# Clock trees
# ----------------------------------------------------------------------------
# The trees are built of clkbuf_4 without dummy loads. The flow's default
# tree of clkbuf_16 with dummy loads drew about 0.75 uW on sclk at the read
# rate, as much as the read-out's registers, and the slow clocks need no
# such drive. The other arguments are the flow's own.
#
# sclk gets one root buffer from clock_root.tcl instead of a tree, so the
# synthesis is given every other clock net by name: clk and the outputs of
# the three clock gates.
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/xy_logic/clock_root.tcl
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets \
                     -dont_use_dummy_load \
                     -buf_list sky130_fd_sc_hd__clkbuf_4 \
                     -root_buf sky130_fd_sc_hd__clkbuf_4 \
                     -clk_nets {clk calibration_x.clk calibration_y.clk \
                                readout.sample_clock}

# ----------------------------------------------------------------------------
# Detailed route
# ----------------------------------------------------------------------------
# The seed and iteration bound of flow/config.mk. The router searches pin
# access again, without -no_pin_access, because an antenna diode that
# global routing inserts after its own search has no access points and
# stops the router on an assertion.
export OR_SEED             = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1

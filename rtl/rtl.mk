# ==============================================================================
# rtl.mk
# Verilator build of the calibration logic for d_cosim
# ==============================================================================

WTA_CAL_SOURCES   := rtl/wta_cal_cosim.sv rtl/wta_cal.sv
WTA_CAL_COSIM_DIR := build/wta_cal_cosim
WTA_CAL_COSIM_LIB := build/wta_cal_cosim.so

# ------------------------------------------------------------------------------
# Co-simulation library
# ------------------------------------------------------------------------------

# vlnggen takes the library name from the first *.v argument and gives an
# unnamed ".so" for *.sv sources. A *.v link to the top file fixes the name
# (Verilator reads *.v as SystemVerilog by default). The "--" keeps ngspice
# from parsing the Verilator options.
$(WTA_CAL_COSIM_LIB): $(WTA_CAL_SOURCES) rtl/rtl.mk
	rm -rf $(WTA_CAL_COSIM_DIR)
	mkdir -p $(WTA_CAL_COSIM_DIR)
	ln -s $(CURDIR)/rtl/wta_cal_cosim.sv $(WTA_CAL_COSIM_DIR)/wta_cal_cosim.v
	cd $(WTA_CAL_COSIM_DIR) && ngspice vlnggen -- \
	    --top-module wta_cal_cosim --build-jobs 1 \
	    wta_cal_cosim.v $(CURDIR)/rtl/wta_cal.sv > vlnggen.log 2>&1
	cp $(WTA_CAL_COSIM_DIR)/wta_cal_cosim.so $@

.PHONY: wta_cal_cosim
wta_cal_cosim: $(WTA_CAL_COSIM_LIB)
# ------------------------------------------------------------------------------
# Detector logic with its read-out chain, for the detector's benches
# ------------------------------------------------------------------------------
# The deck wires the ports in the order that vlnggen lists them, so the
# build stops if that order is not control, win_x, win_y.
XY_CHAIN_SOURCES   := bench/xy/xy_chain_cosim.sv rtl/xy_logic.sv rtl/xy_readout.sv rtl/clock_gate.sv \
                      rtl/wta_cal.sv
XY_CHAIN_COSIM_DIR := build/xy_chain_cosim
XY_CHAIN_COSIM_LIB := build/xy_chain_cosim.so

$(XY_CHAIN_COSIM_LIB): $(XY_CHAIN_SOURCES) rtl/rtl.mk
	rm -rf $(XY_CHAIN_COSIM_DIR)
	mkdir -p $(XY_CHAIN_COSIM_DIR)
	ln -s $(CURDIR)/bench/xy/xy_chain_cosim.sv $(XY_CHAIN_COSIM_DIR)/xy_chain_cosim.v
	cd $(XY_CHAIN_COSIM_DIR) && ngspice vlnggen -- \
	    --top-module xy_chain_cosim --build-jobs 1 \
	    xy_chain_cosim.v $(addprefix $(CURDIR)/,$(filter rtl/%,$(XY_CHAIN_SOURCES))) \
	    > vlnggen.log 2>&1
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' \
	    $(XY_CHAIN_COSIM_DIR)/xy_chain_cosim_obj_dir/inputs.h | tr '\n' ' ')" = "control win_x win_y "
	cp $(XY_CHAIN_COSIM_DIR)/xy_chain_cosim.so $@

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

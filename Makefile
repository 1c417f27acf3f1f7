# ============================================================================
# Makefile  Build, benches and sign-off of speckcentroid
# ============================================================================

SHELL      := bash
CONFIG     := signoff/speckcentroid.toml
CHANNEL_GDS := build/layout/speckcentroid.gds
PDK_ROOT   ?= /opt/pdk
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPOT       ?= 7.4
SPOT_X     ?= 7.4
SPOT_Y     ?= 9.1
IPEAK      ?= 100p
REFERENCE  ?= 7.5
PYTHON     ?= python3
JOBS       ?= 3

include rtl/rtl.mk

.PHONY: all typ xy xy-sweeps xy-line xy-compliance xy-flow corners mc mc-transfer crossings calib layout layout-gds layout-png flow sweep datasheet datasheet-doc test clean

# The four drawn blocks, which every configuration simulates as extracted
BLOCK_GDS  := build/layout/ring_core.gds build/layout/ccomp.gds build/layout/cal_dac.gds \
              build/layout/bias_gen.gds

MODEL_OSDI := build/speckcentroid.osdi
TRANSFER_LIB := build/transfer_cosim.so

# Every sign-off configuration loads the model, and every channel bench
# runs the logic and the extracted channel.
SIM_DEPS   := $(WTA_CAL_COSIM_LIB) $(TRANSFER_LIB) $(XY_CHAIN_COSIM_LIB) $(MODEL_OSDI) build/python.stamp $(CHANNEL_GDS)

all: $(WTA_CAL_COSIM_LIB) $(TRANSFER_LIB) $(XY_CHAIN_COSIM_LIB) $(MODEL_OSDI) build/python.stamp

# ----------------------------------------------------------------------------
# Calibration logic with the transfer bench's stepper
# ----------------------------------------------------------------------------
# One library, because ngspice crashed with two Verilator libraries in one
# run. Built as rtl/rtl.mk builds the logic alone.
TRANSFER_SOURCES := bench/transfer/transfer_cosim.sv bench/transfer/stepper.sv rtl/wta_cal.sv

$(TRANSFER_LIB): $(TRANSFER_SOURCES)
	rm -rf build/transfer_cosim
	mkdir -p build/transfer_cosim
	ln -s $(CURDIR)/bench/transfer/transfer_cosim.sv build/transfer_cosim/transfer_cosim.v
	cd build/transfer_cosim && ngspice vlnggen -- --top-module transfer_cosim --build-jobs 1 \
	    transfer_cosim.v $(CURDIR)/bench/transfer/stepper.sv $(CURDIR)/rtl/wta_cal.sv \
	    > vlnggen.log 2>&1
	cp build/transfer_cosim/transfer_cosim.so $@

# ----------------------------------------------------------------------------
# Verilog-A model of the channel
# ----------------------------------------------------------------------------
$(MODEL_OSDI): model/speckcentroid.va
	mkdir -p $(dir $@)
	openvaf $< -o $@ > build/openvaf.log 2>&1 || { cat build/openvaf.log; exit 1; }

# ----------------------------------------------------------------------------
# Python packages of the measurement code
# ----------------------------------------------------------------------------
build/python.stamp:
	mkdir -p build
	$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# The post log holds the winner vector, its centroid and the error.
typ: $(SIM_DEPS)
	signoff sim $(CONFIG) typ --corner tt --samples 0 --at spot=$(SPOT) --at ipeak=$(IPEAK) \
	  --at reference=$(REFERENCE)
	cat build/signoff/speckcentroid.sim.typ/spec/typ/*/post.log

# ----------------------------------------------------------------------------
# Two-dimensional detector
# ----------------------------------------------------------------------------
# The detector's benches run the drawn leaves, the detector logic in d_cosim
# and the pixel array's bench model. The post log holds both winner
# vectors, both centroids and both errors, and the frame read through the
# chain.
XY_CONFIG := signoff/speckcentroid_xy.toml
XY_DEPS   := $(XY_CHAIN_COSIM_LIB) build/python.stamp $(BLOCK_GDS)

xy: $(XY_DEPS)
	signoff sim $(XY_CONFIG) xy_typ --corner tt --samples 0 --at spot_x=$(SPOT_X) \
	  --at spot_y=$(SPOT_Y) --at ipeak=$(IPEAK)
	cat build/signoff/speckcentroid_xy.sim.xy_typ/spec/xy_typ/*/post.log

# The detector's whole configuration with its two long sweeps, which CI
# leaves out: the position sweep from 10 pA to 1 nA at tt and 20 mismatch
# samples, recorded in doc/mc/xy_sweeps.csv
XY_SWEEPS      := signoff/speckcentroid_xy_sweeps.toml
XY_SWEEP_RUNS  ?= build/xy_sweeps

xy-sweeps: $(XY_DEPS)
	signoff run $(XY_SWEEPS) --out $(XY_SWEEP_RUNS)
	$(PYTHON) -m measure.xy_record $(XY_SWEEP_RUNS) --out doc/mc/xy_sweeps.csv

# One array line's capacitance and dark current at 0.21 V, at the process
# corners and temperatures of the design notes' table
LINE_CASES := tt:0 tt:27 tt:70 ss:0 ff:70

xy-line:
	mkdir -p build/xy_line
	for case in $(LINE_CASES); do \
	  process=$${case%:*}; temp=$${case#*:}; deck=build/xy_line/line_$${process}_$${temp}.sp; \
	  sed -e "s|sky130.lib.spice tt|sky130.lib.spice $$process|" -e "s|^.temp 27|.temp $$temp|" \
	      -e "s|^.include pixel_array.spice|.include $(CURDIR)/bench/pixel_array.spice|" \
	      bench/line.sp > $$deck; \
	  ngspice -b $$deck > $${deck%.sp}.log 2>&1 || { cat $${deck%.sp}.log; exit 1; }; \
	  echo "$$process $$temp C: $$(grep -h '^\(dark_pa\|line_cap_pf\) = ' $${deck%.sp}.log | tr '\n' ' ')"; \
	done

# The pixel mirror's headroom at the line peak of a 1 nA reference, at
# ss_cold where it is least, and at 638 pA, the pixel peak that gives the
# channel's 1 nA on the line
xy-compliance: $(XY_DEPS)
	signoff sim $(XY_CONFIG) xy_compliance --corner ss_cold --samples 0 --schematic \
	  --at ipeak=1n,638p

# The detector's logic through OpenROAD-flow-scripts, into build/flow_xy_logic
xy-flow:
	bash flow/xy_logic/run.sh

# The reference on a pixel and between pixels
calib: $(SIM_DEPS)
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at reference=7.25,7.5,7.75,8.0 -j 4
	cat build/signoff/speckcentroid.sim.calib/spec/calib/*/post.log

# ----------------------------------------------------------------------------
# Corners and mismatch
# ----------------------------------------------------------------------------
corners: $(SIM_DEPS)
	signoff sim $(CONFIG) typ position transfer settle calib loop codesweep level \
	  --corner ss_cold,ff_hot --samples 0

# The mismatch rows of typ, the transfer across one pixel of every sample
# at tt and ff_hot (doc/mc/transfer.csv), then the search and the code
# sweep of every sample at five reference positions (doc/mc/calibration.csv)
MC_RUNS    := build/mc
REFERENCES := 7.0,7.25,7.5,7.75,8.0

mc: mc-transfer
	signoff sim $(CONFIG) typ --corner tt --samples 20
	signoff sim $(CONFIG) calib --corner tt,ff_hot --samples 20 \
	  --at reference=$(REFERENCES) -j $(JOBS) --out $(MC_RUNS)/calib
	signoff sim $(CONFIG) codesweep --corner tt,ff_hot --samples 20 \
	  --at reference=$(REFERENCES) -j $(JOBS) --out $(MC_RUNS)/codesweep
	$(PYTHON) -m measure.mc_table $(MC_RUNS)/calib/spec/calib $(MC_RUNS)/codesweep/spec/codesweep \
	  doc/mc/calibration.csv

mc-transfer: $(SIM_DEPS)
	signoff sim $(CONFIG) transfer --corner tt,ff_hot --samples 20 -j $(JOBS) \
	  --out $(MC_RUNS)/transfer
	$(PYTHON) -m measure.transfer_table $(MC_RUNS)/transfer/spec/transfer --out doc/mc/transfer.csv

# Each block's shortest bench at the crossed corners
crossings: $(SIM_DEPS)
	signoff run signoff/crossings.toml -j $(JOBS) --out build/crossings

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# One Magic script a block. Magic exits with 0 after a Tcl error, so the old
# GDS is removed first and a missing one fails the rule.

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# The channel's top reads the four drawn blocks and writes its LEF beside
# its GDS.
$(CHANNEL_GDS): $(BLOCK_GDS)

layout-gds: $(CHANNEL_GDS)

# DRC, LVS and extraction of every block and of the channel, each block's
# row, then the main bench on the extracted channel
BLOCKS := ring_core ccomp cal_dac bias_gen channel

layout: $(SIM_DEPS)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff sim $(CONFIG) typ --corner tt --samples 0
	cat build/signoff/speckcentroid.sim.typ/spec/typ/*/post.log

# doc/channel_layout.png, the channel whole, drawn by KLayout's Python module
layout-png: $(CHANNEL_GDS)
	$(PYTHON_EXE) layout/layout_png.py $(CHANNEL_GDS) doc/channel_layout.png 0

# ----------------------------------------------------------------------------
# Calibration logic through OpenROAD-flow-scripts
# ----------------------------------------------------------------------------
# The bench "flow" of the sign-off, run into build/flow: slacks, violations,
# cells, area and leakage of the routed logic
flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------
# The position bench on transistors at tt first, for the points that the
# model's records are compared with; then the model's sweep into doc/sweep/.
SWEEP_RUNS := build/sweep/signoff

sweep: $(SIM_DEPS)
	signoff sim $(CONFIG) position --corner tt --samples 0 -j $(JOBS) --out $(SWEEP_RUNS)
	$(PYTHON) -m model.sweep --transistors $(SWEEP_RUNS)/spec/position

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Both configurations are run whole into their own folders, then
# doc/datasheet.md and its plots are written from them and from doc/sweep.
# After make test, `make datasheet-doc DATASHEET_RUNS=build/signoff` writes
# the datasheet from the test's own runs.
DATASHEET_RUNS ?= build/datasheet

datasheet: $(SIM_DEPS)
	for block in $(BLOCKS); do signoff run signoff/$$block.toml --out $(DATASHEET_RUNS)/$$block || exit 1; done
	signoff run $(CONFIG) -j $(JOBS) --out $(DATASHEET_RUNS)/speckcentroid
	signoff run $(XY_SWEEPS) -j $(JOBS) --out $(XY_SWEEP_RUNS)
	$(MAKE) datasheet-doc DATASHEET_RUNS=$(DATASHEET_RUNS)

datasheet-doc: build/python.stamp
	$(PYTHON) doc/datasheet.py --runs $(DATASHEET_RUNS)/speckcentroid \
	  --drawn $(DATASHEET_RUNS) --sweep doc/sweep --mc doc/mc --out doc \
	  --xy $(XY_SWEEP_RUNS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The detector's configuration runs beside the channel's, so that each fills
# the cores that the other's longest runs leave idle. Its report is printed
# once both are done.
test: $(SIM_DEPS)
	$(PYTHON) -m pytest -q tests
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	signoff run $(XY_CONFIG) > build/speckcentroid_xy.log 2>&1 & detector=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$detector; detector=$$?; \
	echo "== signoff run $(XY_CONFIG)"; cat build/speckcentroid_xy.log; \
	test $$channel -eq 0 && test $$detector -eq 0
	signoff run signoff/crossings.toml

clean:
	rm -rf build

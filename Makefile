# ============================================================================
# Makefile  Build, benches and sign-off of speckcentroid
# ============================================================================

SHELL      := bash
CONFIG     := signoff/speckcentroid.toml
CORE       := signoff/ring_core.toml
CORE_GDS   := build/layout/ring_core.gds
PDK_ROOT   ?= /opt/pdk
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPOT       ?= 7.4
IPEAK      ?= 100p
PYTHON     ?= python3
JOBS       ?= 3

include rtl/rtl.mk

.PHONY: all typ corners mc crossings calib layout layout-gds layout-png flow sweep datasheet datasheet-doc test clean

MODEL_OSDI := build/speckcentroid.osdi

all: $(WTA_CAL_COSIM_LIB) $(MODEL_OSDI) build/python.stamp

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
typ: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff sim $(CONFIG) typ --corner tt --samples 0 --at spot=$(SPOT) --at ipeak=$(IPEAK)
	cat build/signoff/speckcentroid.sim.typ/spec/typ/*/post.log

calib: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff sim $(CONFIG) calib --corner tt --samples 0
	cat build/signoff/speckcentroid.sim.calib/spec/calib/*/post.log

# ----------------------------------------------------------------------------
# Corners and mismatch
# ----------------------------------------------------------------------------
corners: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff sim $(CONFIG) typ position settle calib loop codesweep level \
	  --corner ss_cold,ff_hot --samples 0

mc: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff sim $(CONFIG) typ --corner tt --samples 20

# Each block's shortest bench at the crossed corners
crossings: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff run signoff/crossings.toml -j $(JOBS) --out build/crossings

# ----------------------------------------------------------------------------
# Layout of the ring core
# ----------------------------------------------------------------------------
# Magic exits with 0 after a Tcl error, so the old GDS is removed first and
# a missing one fails the rule.
$(CORE_GDS): layout/ring_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) layout/ring_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

layout-gds: $(CORE_GDS)

# DRC, LVS, extraction and the core bench, then the channel on the extracted core
layout: $(WTA_CAL_COSIM_LIB) build/python.stamp $(CORE_GDS)
	signoff run $(CORE)
	signoff sim $(CONFIG) typ --corner tt --samples 0
	cat build/signoff/speckcentroid.sim.typ/spec/typ/*/post.log

# doc/ring_core_layout.png, drawn by KLayout's Python module
layout-png: $(CORE_GDS)
	$(PYTHON_EXE) layout/ring_core_png.py $(CORE_GDS) doc/ring_core_layout.png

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

sweep: all $(CORE_GDS)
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

datasheet: all $(CORE_GDS)
	signoff run $(CORE) --out $(DATASHEET_RUNS)/ring_core
	signoff run $(CONFIG) -j $(JOBS) --out $(DATASHEET_RUNS)/speckcentroid
	$(MAKE) datasheet-doc DATASHEET_RUNS=$(DATASHEET_RUNS)

datasheet-doc: build/python.stamp
	$(PYTHON) doc/datasheet.py --runs $(DATASHEET_RUNS)/speckcentroid \
	  --core $(DATASHEET_RUNS)/ring_core --sweep doc/sweep --out doc

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: $(WTA_CAL_COSIM_LIB) $(MODEL_OSDI) build/python.stamp $(CORE_GDS)
	$(PYTHON) -m pytest -q tests
	signoff run $(CORE)
	signoff run $(CONFIG)
	signoff run signoff/crossings.toml

clean:
	rm -rf build

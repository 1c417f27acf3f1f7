# ============================================================================
# Makefile  Build, benches and sign-off of speckcentroid
# ============================================================================

SHELL      := bash
CONFIG     := signoff/speckcentroid.toml
SPOT       ?= 7.4
IPEAK      ?= 100p
PYTHON     ?= python3
JOBS       ?= 3

include rtl/rtl.mk

.PHONY: all typ corners mc crossings calib test clean

all: $(WTA_CAL_COSIM_LIB) build/python.stamp

# ----------------------------------------------------------------------------
# Python packages of the measurement code
# ----------------------------------------------------------------------------
build/python.stamp:
	mkdir -p build
	$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	touch $@

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
# The post log holds the winner vector, its centroid and the error.
typ: $(WTA_CAL_COSIM_LIB) build/python.stamp
	signoff sim $(CONFIG) typ --corner tt --samples 0 --at spot=$(SPOT) --at ipeak=$(IPEAK)
	cat build/signoff/speckcentroid.sim.typ/spec/typ/*/post.log

calib: $(WTA_CAL_COSIM_LIB) build/python.stamp
	signoff sim $(CONFIG) calib --corner tt --samples 0
	cat build/signoff/speckcentroid.sim.calib/spec/calib/*/post.log

# ----------------------------------------------------------------------------
# Corners and mismatch
# ----------------------------------------------------------------------------
corners: $(WTA_CAL_COSIM_LIB) build/python.stamp
	signoff sim $(CONFIG) typ position settle calib loop codesweep level \
	  --corner ss_cold,ff_hot --samples 0

mc: $(WTA_CAL_COSIM_LIB) build/python.stamp
	signoff sim $(CONFIG) typ --corner tt --samples 20

# Each block's shortest bench at the crossed corners
crossings: $(WTA_CAL_COSIM_LIB) build/python.stamp
	signoff run signoff/crossings.toml -j $(JOBS) --out build/crossings

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: $(WTA_CAL_COSIM_LIB) build/python.stamp
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build

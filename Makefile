# ============================================================================
# Makefile  Build, benches and sign-off of speckcentroid
# ============================================================================

SHELL      := bash
CONFIG     := signoff/speckcentroid.toml
SPOT       ?= 7.4
IPEAK      ?= 100p
PYTHON     ?= python3

include rtl/rtl.mk

.PHONY: all typ corners mc calib layout sweep datasheet test clean

all: $(WTA_CAL_COSIM_LIB)

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
typ: $(WTA_CAL_COSIM_LIB)
	signoff sim $(CONFIG) typ --corner tt --at spot=$(SPOT) --at ipeak=$(IPEAK) | tee build/typ.log
	$(PYTHON) -m measure.report build/typ.log

calib: $(WTA_CAL_COSIM_LIB)
	signoff sim $(CONFIG) calib --corner tt

# ----------------------------------------------------------------------------
# Corners and mismatch
# ----------------------------------------------------------------------------
corners: $(WTA_CAL_COSIM_LIB)
	for corner in ss_cold ff_hot; do \
	  for bench in typ calib; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner || true; \
	  done; \
	done

mc: $(WTA_CAL_COSIM_LIB)
	signoff sim $(CONFIG) typ --corner tt --samples 20 --at ipeak=10p
	signoff sim $(CONFIG) typ --corner tt --samples 20 --at ipeak=100p

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: $(WTA_CAL_COSIM_LIB)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function cmrr testmode thd noise bandwidth ocmshift power stability startup wells op
CORNERS := tt ss_cold ff_hot
SIM = $(SIGNOFF) sim signoff/slabdcm.toml

.PHONY: typical test pytest signoff layout picture crossings mismatch characterize deps

typical: deps layout
	@for bench in $(BENCHES); do \
		$(SIM) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# LAYOUT
layout: build/gds/slabdcm_core.gds

build/gds/slabdcm_core.gds: layout/slabdcm_core.py
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { \
		echo "layout: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a Python that has it" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/slabdcm_core.py $@

picture: layout
	$(KLAYOUT_PYTHON) layout/slabdcm_core.py build/gds/slabdcm_core.gds --png doc/slabdcm_core.png

# RUNS OUTSIDE CI
# Crossings of the specification's ranges that the sign-off corners leave out: slow silicon at the high
# supply and cold, fast silicon at the low supply and hot, and both ends of the input CM range.
crossings: deps layout
	$(SIM) function op wells --corner ss_cold --at vdd=0.7 -j $(JOBS) --out build/crossings/ss_0v70
	$(SIM) function op wells --corner ff_hot --at vdd=0.6 -j $(JOBS) --out build/crossings/ff_0v60
	$(SIM) function op cmrr --corner tt,ss_cold,ff_hot --at vicm=0.22 -j $(JOBS) --out build/crossings/vicm_0v22
	$(SIM) function op cmrr --corner tt,ss_cold,ff_hot --at vicm=0.32 -j $(JOBS) --out build/crossings/vicm_0v32

# 100 fixed-seed mismatch samples of CMRR at each corner
mismatch: deps layout
	@for corner in $(CORNERS); do \
		$(SIM) cmrr --corner $$corner --samples 100 -j $(JOBS) --out build/mismatch/$$corner \
			| grep -v '^Not a sign-off' || exit 1; \
	done

characterize:
	$(PYTHON) tools/characterize.py

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

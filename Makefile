SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function cmrr testmode thd noise bandwidth ocmshift power stability startup wells op model tester
CORNERS := tt ss_cold ff_hot
SIM = $(SIGNOFF) sim signoff/slabdcm.toml

.PHONY: typical test pytest signoff layout picture crossings mismatch characterize deps

typical: deps layout model
	@for bench in $(BENCHES); do \
		$(SIM) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout model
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

# MODEL
.PHONY: model sweeps
model: build/model/slabdcm.osdi

build/model/slabdcm.osdi: model/slabdcm.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# RUNS OUTSIDE CI
# Crossings of the specification's ranges that the sign-off corners leave out: slow silicon at the high
# supply and cold, fast silicon at the low supply and hot, and both ends of the input CM range
# (ten mismatch samples at each).
crossings: deps layout
	@mkdir -p build/crossings; failed=""; \
	run() { name=$$1; shift; \
		$(SIM) "$$@" -j $(JOBS) --out build/crossings/$$name 2>&1 | tee build/crossings/$$name.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$name"; }; \
	run ss_0v70 function op wells --corner ss_cold --at vdd=0.7; \
	run ff_0v60 function op wells --corner ff_hot --at vdd=0.6; \
	run vicm_0v22 function op wells testmode cmrr --corner tt,ss_cold,ff_hot --at vicm=0.22 --samples 10; \
	run vicm_0v32 function op wells testmode cmrr --corner tt,ss_cold,ff_hot --at vicm=0.32 --samples 10; \
	test -z "$$failed" || { echo "crossings with a missed row or a failed run:$$failed" >&2; exit 1; }

# 100 fixed-seed mismatch samples of CMRR at each corner, and of the CM compensation (wells bench) at each
# corner's own temperature
mismatch: deps layout
	@mkdir -p build/mismatch; failed=""; \
	for corner in $(CORNERS); do \
		$(SIM) cmrr --corner $$corner --samples 100 -j $(JOBS) --out build/mismatch/$$corner 2>&1 \
			| tee build/mismatch/$$corner.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$corner"; \
	done; \
	for point in tt:27 ss_cold:0 ff_hot:70; do \
		corner=$${point%:*}; \
		$(SIM) wells --corner $$corner --at temp=$${point#*:} --samples 100 -j $(JOBS) \
			--out build/mismatch/wells_$$corner 2>&1 | tee build/mismatch/wells_$$corner.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed wells_$$corner"; \
	done; \
	test -z "$$failed" || { echo "mismatch runs with a missed row or a failed run:$$failed" >&2; exit 1; }

# 100 fixed-seed mismatch samples of the production test sequence at each corner
.PHONY: mismatch-tester
mismatch: mismatch-tester
mismatch-tester: deps layout
	@mkdir -p build/mismatch; failed=""; \
	for corner in $(CORNERS); do \
		$(SIM) tester --corner $$corner --samples 100 -j $(JOBS) --out build/mismatch/tester_$$corner 2>&1 \
			| tee build/mismatch/tester_$$corner.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$corner"; \
	done; \
	test -z "$$failed" || { echo "tester mismatch runs with a missed row or a failed run:$$failed" >&2; exit 1; }

# DATASHEET
# The plots also read the runs of make mismatch and make sweeps, which take too long to repeat here.
# The plots are drawn even when a run misses a row, and the target then fails.
.PHONY: datasheet
datasheet: deps layout picture model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/datasheet; failed=""; \
	run() { name=$$1; shift; \
		$(SIM) "$$@" -j $(JOBS) --out build/datasheet/$$name 2>&1 | tee build/datasheet/$$name.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$name"; }; \
	run bandwidth bandwidth --corner tt,ss_cold,ff_hot; \
	run noise noise --corner tt; \
	run model model --corner tt; \
	$(PYTHON) tools/datasheet.py plot || exit 1; \
	test -z "$$failed" || { echo "datasheet runs with a missed row or a failed run:$$failed" >&2; exit 1; }

# The model bench at the three corners and at tt, 0 and 70 C, and the transistor THD at three
# amplitudes at tt
sweeps: deps layout model
	@mkdir -p build/sweeps; failed=""; \
	run() { name=$$1; shift; \
		$(SIM) "$$@" -j $(JOBS) --out build/sweeps/$$name 2>&1 | tee build/sweeps/$$name.log; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$name"; }; \
	run model model --corner tt,ss_cold,ff_hot; \
	run model_temp model --corner tt --at temp=0,70; \
	run thd thd --corner tt --at vidpp=0.02,0.08,0.15; \
	test -z "$$failed" || { echo "sweeps with a missed row or a failed run:$$failed" >&2; exit 1; }

characterize:
	$(PYTHON) tools/characterize.py

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

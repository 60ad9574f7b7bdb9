SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function cmrr testmode thd noise bandwidth ocmshift power offset stability startup wells servoloop servostep powercycle op pins model tester
CORNERS := tt ss_cold ff_hot
SIM = $(SIGNOFF) sim signoff/slabdcm.toml

.PHONY: typical test pytest signoff layout picture crossings mismatch characterize deps

# Every bench at tt; a bench whose run fails or whose row is missed fails the target at the end
typical: deps layout model
	@failed=""; for bench in $(BENCHES); do \
		$(SIM) $$bench --corner tt --samples 0 | grep -v '^Not a sign-off'; \
		test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$bench"; \
	done; \
	test -z "$$failed" || { echo "benches with a failed run or a missed row:$$failed" >&2; exit 1; }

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
DRAWN := slabdcm_core slabdcm_gm2 slabdcm_bias slabdcm_cd slabdcm_testmode
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/units.py
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { \
		echo "layout: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a Python that has it" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/$*.py $@

picture: layout
	@for block in $(DRAWN); do \
		$(KLAYOUT_PYTHON) layout/$$block.py build/gds/$$block.gds --png doc/$$block.png || exit 1; \
	done

# MODEL
.PHONY: model sweeps
model: build/model/slabdcm.osdi

build/model/slabdcm.osdi: model/slabdcm.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# RUNS OUTSIDE CI
# Each target runs signoff sim into build/<target>/<name>, keeps going past a missed row or a failed run,
# and fails at the end if there was one.
define RUNS
mkdir -p build/$(1); failed=""; \
run() { name=$$1; shift; \
	$(SIM) "$$@" -j $(JOBS) --out build/$(1)/$$name 2>&1 | tee build/$(1)/$$name.log; \
	test $${PIPESTATUS[0]} -eq 0 || failed="$$failed $$name"; }
endef
define RUNS_DONE
test -z "$$failed" || { echo "$(1) runs with a missed row or a failed run:$$failed" >&2; exit 1; }
endef

# Crossings of the specification's ranges that the sign-off corners leave out: slow silicon at the high
# supply and cold, fast silicon at the low supply and hot, and both ends of the input CM range
# (ten mismatch samples at each).
crossings: deps layout
	@$(call RUNS,crossings); \
	run ss_0v70 function op wells --corner ss_cold --at vdd=0.7; \
	run ff_0v60 function op wells --corner ff_hot --at vdd=0.6; \
	run vicm_0v22 function op wells testmode cmrr --corner tt,ss_cold,ff_hot --at vicm=0.22 --samples 10; \
	run vicm_0v32 function op wells testmode cmrr --corner tt,ss_cold,ff_hot --at vicm=0.32 --samples 10; \
	$(call RUNS_DONE,crossings)

# 100 fixed-seed mismatch samples at each corner: CMRR, the CM compensation (wells bench, at the corner's
# own temperature) and the production test sequence
.PHONY: mismatch-tester
mismatch: deps layout
	@$(call RUNS,mismatch); \
	for corner in $(CORNERS); do run $$corner cmrr --corner $$corner --samples 100; done; \
	run wells_tt wells --corner tt --at temp=27 --samples 100; \
	run wells_ss_cold wells --corner ss_cold --at temp=0 --samples 100; \
	run wells_ff_hot wells --corner ff_hot --at temp=70 --samples 100; \
	for corner in $(CORNERS); do run tester_$$corner tester --corner $$corner $(INSERTION) --samples 100; done; \
	$(call RUNS_DONE,mismatch)

# The production test sequence alone at the tester's insertion, for the limits in doc/tester.md
INSERTION := --at vdd=0.65 --at temp=27 --at vtm=1.8
mismatch-tester: deps layout
	@$(call RUNS,tester); \
	for corner in $(CORNERS); do run tester_$$corner tester --corner $$corner $(INSERTION) --samples 100; done; \
	$(call RUNS_DONE,tester)

# The limits table of doc/tester.md from the runs of mismatch-tester, checked against the tester rows
.PHONY: tester-limits
tester-limits: deps
	$(PYTHON) tools/tester_limits.py $(foreach corner,$(CORNERS),build/tester/tester_$(corner))

# Each deliberate test bug of tests/faults/tester on a copy of the tree, through the tester bench at tt, ss_cold
# and ff_hot at the insertion (three ngspice jobs at once), and the tester rows that reject it
.PHONY: tester-coverage
tester-coverage: deps
	$(PYTHON) tools/tester_coverage.py --out build/tester/coverage $(INSERTION)

# DATASHEET
# The runs that tools/datasheet.py lists, then the tables and plots from them and from the CMRR runs of make
# mismatch and the model run of make sweeps. signoff sim exits non-zero for a row missed at another corner or
# IREF than its own, which these runs do on purpose. Its exit code is therefore not used, and
# tools/datasheet.py write refuses a run whose log shows a failed simulation or a missing case.
.PHONY: datasheet
datasheet: deps layout picture model
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/datasheet
	$(KLAYOUT_PYTHON) tools/datasheet.py size build/gds/slabdcm_core.gds > build/datasheet/core_size.txt
	@$(PYTHON) tools/datasheet.py runs | while read -r name arguments; do \
		echo "datasheet: $$name"; \
		$(SIM) $$arguments -j $(JOBS) --out build/datasheet/$$name < /dev/null > build/datasheet/$$name.log 2>&1 || true; \
	done
	$(PYTHON) tools/datasheet.py write

# One fitted parameter card a corner in model/cards/, from the model bench's nominal case at each corner
# (tools/model_cards.py); tests/test_cards.py loads each into the compiled model. The run's exit code is not
# used, because rows held at tt alone are judged here at every corner: the generator takes a corner only
# where the model bench finished and wrote its card.json.
.PHONY: cards
cards: deps layout model
	$(SIM) model --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/cards > build/cards.log 2>&1 \
		|| echo "cards: signoff sim exited non-zero, see build/cards.log"
	$(PYTHON) tools/model_cards.py build/cards --out model/cards

# The model bench at the three corners and at tt, 0 and 70 C
sweeps: deps layout model
	@$(call RUNS,sweeps); \
	run model model --corner tt,ss_cold,ff_hot; \
	run model_temp model --corner tt --at temp=0,70 --samples 0; \
	$(call RUNS_DONE,sweeps)

characterize:
	$(PYTHON) tools/characterize.py

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function cmrr testmode thd noise bandwidth ocmshift power stability startup wells

.PHONY: typical test pytest signoff characterize deps

typical: deps
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/slabdcm.toml $$bench --corner tt --samples 0 | grep -v '^Not a sign-off' || exit 1; \
	done

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

characterize:
	$(PYTHON) tools/characterize.py

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

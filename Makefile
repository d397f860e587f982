# WACOR build and test

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff regulation ring doubler ota power_gate divider mismatch clean

all: check

# Run the unit tests of the project's own measurement code, installing pytest where it is missing
check:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -m pytest -q tests

# Run everything that CI runs
test: check signoff

# Run each configuration whole, printing its time and the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Run the main job, the regulation bench at the typical corner
regulation:
	signoff sim signoff/wacor.toml regulation --corner tt --at vdd=0.5

# Run one block bench at one corner (CORNER=tt, slow_cold or fast_hot)
CORNER ?= tt
ring doubler ota power_gate divider:
	signoff sim signoff/wacor.toml $@ --corner $(CORNER)

# Run the long mismatch sweep of start-up at slow_cold (300 samples, hours on 8 cores)
mismatch:
	signoff sim signoff/wacor.toml startup --corner slow_cold --at vdd=0.4 --samples 300

clean:
	rm -rf build

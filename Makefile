# WACOR build and test

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: all check layout layout-png test signoff regulation ring doubler ota compensation power_gate divider pump extracted mismatch crossed clean

all: check layout

# Run the unit tests of the project's own measurement code, installing pytest where it is missing
check:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --no-cache-dir pytest
	$(PYTHON) -m pytest -q tests

# Draw the pump core
layout: build/gds/pump_core.gds

build/gds/pump_core.gds: layout/pump_core.py circuits/pump_core.sp circuits/ring_vco.sp circuits/ring_stage.sp circuits/doubler.sp
	$(KLAYOUT_PYTHON) layout/pump_core.py $@

# Render the committed picture of the layout
layout-png: build/gds/pump_core.gds
	$(KLAYOUT_PYTHON) layout/pump_core_png.py $< doc/pump_core.png $(LAYER_PROPERTIES)

# Run everything that CI runs
test: check layout signoff

# Run the configurations whole and side by side, each into its own log, then print the logs,
# the time of each run and the open items
signoff: layout
	@mkdir -p build/logs; echo "running $(CONFIGS) side by side, logs in build/logs"; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; \
	    echo "time of signoff run $$config: $$(( $$(date +%s) - start )) s" >> build/logs/$$name.log ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Run the main job, the regulation bench at the typical corner
regulation: layout
	signoff sim signoff/wacor.toml regulation --corner tt --at vdd=0.5

# Run one block bench at one corner (CORNER=tt, slow_cold or fast_hot)
CORNER ?= tt
ring doubler ota compensation power_gate divider:
	signoff sim signoff/wacor.toml $@ --corner $(CORNER)

# Run the pump core alone at one corner, extracted
pump: layout
	signoff sim signoff/pump_core.toml doubler --corner $(CORNER)

# Run the regulation bench at the typical corner on the extracted pump core (about 30 minutes)
extracted: layout
	signoff sim signoff/extracted/wacor_extracted.toml regulation --corner tt --at vdd=0.5 --at iload=30u

# Run the long mismatch sweep of start-up at slow_cold (300 samples, hours on 8 cores)
mismatch: layout
	signoff sim signoff/wacor.toml startup --corner slow_cold --at vdd=0.4 --at iload=30u --samples 300

# Run each block's shortest bench once at the crossed corners (make -j6 crossed runs the corners side by side)
CROSSED := slow_cold_high fast_hot_low fast_hot_04 slow_cold_06 slow_hot fast_cold
CROSSED_BENCHES := ring doubler ota divider power_gate
crossed: $(addprefix crossed-,$(CROSSED))
	@cat $(addprefix build/crossed/,$(addsuffix .failed,$(CROSSED))) > build/crossed/failed.txt
	@if [ -s build/crossed/failed.txt ]; then cat build/crossed/failed.txt; exit 1; fi

crossed-%:
	@mkdir -p build/crossed && : > build/crossed/$*.failed
	@for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/crossed/wacor_crossed.toml $$bench --corner $* --out build/crossed/$*.$$bench \
	    || echo "failed: $$bench at $*" >> build/crossed/$*.failed; \
	done

clean:
	rm -rf build

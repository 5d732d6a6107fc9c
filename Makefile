PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function step linearity zout testmux sfdr
STIMULUS := benches/stimulus/function.inc benches/stimulus/function.codes benches/stimulus/step.inc benches/stimulus/testmux.inc

.PHONY: all generated check-generated sim linearity test unit signoff clean

all: generated

generated: $(STIMULUS) cells/dac_array_mc.spice

$(STIMULUS) &: tolvex/stimulus.py
	$(PYTHON) -m tolvex.stimulus

cells/dac_array_mc.spice: tools/array_mc.py
	$(PYTHON) tools/array_mc.py

# committed generated files must match their generators
check-generated: generated
	git diff --exit-code -- $(STIMULUS) cells/dac_array_mc.spice

sim: generated
	$(SIGNOFF) sim signoff/tolvex.toml $(BENCHES) --corner tt --samples 0
	@cat build/signoff/tolvex.sim.*/spec/table.md

# 10 samples of the DC code sweep with mismatch, outside CI
LINEARITY_CORNER ?= tt
LINEARITY_SAMPLES ?= 10
linearity: generated
	$(SIGNOFF) sim signoff/tolvex.toml linearity_sweep --corner $(LINEARITY_CORNER) --samples $(LINEARITY_SAMPLES)

unit:
	$(PYTHON) -m pytest -q tests

signoff: generated
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: check-generated unit signoff

clean:
	rm -rf build

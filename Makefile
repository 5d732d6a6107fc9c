PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# every row bench of the configuration, block benches left out
ROW_BENCHES = $(shell $(PYTHON) -c 'import tomllib; config = tomllib.load(open("signoff/tolvex.toml", "rb")); print(" ".join(bench["name"] for bench in config["bench"] if "benches/blocks/" not in bench.get("deck", "")))')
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

# one mismatch sample where a row has samples, so the table shows every row
sim: generated
	$(SIGNOFF) sim signoff/tolvex.toml $(ROW_BENCHES) --corner tt --samples 1 --out build/sim
	@cat build/sim/spec/table.md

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

PYTHON ?= python3
# the kit's PCells need the klayout module, which this interpreter has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# every row bench of the configuration, block benches and the linearity sweep left out
ROW_BENCHES = $(filter-out linearity_sweep,$(shell $(PYTHON) -c 'import tomllib; config = tomllib.load(open("signoff/tolvex.toml", "rb")); print(" ".join(bench["name"] for bench in config["bench"] if "benches/blocks/" not in bench.get("deck", "")))'))
STIMULUS := benches/stimulus/function.inc benches/stimulus/function.codes benches/stimulus/step.inc benches/stimulus/testmux.inc

.PHONY: all generated check-generated sim linearity layout layout-png test unit signoff clean

all: generated

generated: $(STIMULUS) cells/dac_array_mc.spice

$(STIMULUS) &: tolvex/stimulus.py
	$(PYTHON) -m tolvex.stimulus

cells/dac_array_mc.spice: tools/array_mc.py
	$(PYTHON) tools/array_mc.py

# committed generated files must match their generators
check-generated: generated
	git diff --exit-code -- $(STIMULUS) cells/dac_array_mc.spice

# the linearity rows need make linearity, so their samples are left out here
sim: generated
	$(SIGNOFF) sim signoff/tolvex.toml $(ROW_BENCHES) --corner tt --samples 0 --out build/sim
	@cat build/sim/spec/table.md

# 10 samples of the DC code sweep with mismatch, outside CI
LINEARITY_CORNER ?= tt
LINEARITY_SAMPLES ?= 10
linearity: generated
	$(SIGNOFF) sim signoff/tolvex.toml linearity_sweep --corner $(LINEARITY_CORNER) --samples $(LINEARITY_SAMPLES)

# the drawn unit array, both views, into build/layout, and the netlists that LVS compares it
# with: the cells less their estimated wire loads, which only the schematic simulations need
LVS_CELLS := dac_unit dac_array dac_array_mc
layout: cells/dac_array_mc.spice
	mkdir -p build/layout/lvs
	for cell in $(LVS_CELLS); do sed '/cparasitic/d' cells/$$cell.spice > build/layout/lvs/$$cell.spice; done
	$(KLAYOUT_PYTHON) tools/draw_array.py --out build/layout
	$(SIGNOFF) extract signoff/dac_array.toml dac_array_mc
	$(PYTHON) tools/merge_extracted.py build/extracted/dac_array_mc.spice build/layout/dac_array.merged.spice --name dac_array

# the layout plot in doc/
layout-png:
	$(KLAYOUT_PYTHON) tools/draw_array.py --out build/layout --png doc/array_layout.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: generated layout
	@for config in $(CONFIGS); do echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: check-generated unit signoff

clean:
	rm -rf build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/esscat.toml
CORE_CONFIG := signoff/tia_core.toml

.PHONY: setup test pytest signoff oscillator review crossings pending layout layout-picture model \
	model-records schematic-view datasheet plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS AND SIGN-OFF
# Both configurations run whole. Their verdicts are kept, and the pending list is printed
# whatever they were.
test: setup layout model
	$(PYTHON) -m pytest
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest

signoff: layout model
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# LAYOUT
# The drawn core, from the kit's PCells. GDS stays in build/ and is never committed.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout:
	mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/tia_core.py

layout-picture: layout
	$(LAYOUT_PYTHON) layout/picture.py build/gds/tia_core.gds doc/tia_core_layout.png

# MODEL
# The Verilog-A model is compiled on every run and its .osdi stays in build/.
model:
	mkdir -p build/osdi
	openvaf model/esscat.va -o build/osdi/esscat.osdi

# MODEL RECORDS
# Start-up on a Q 10,000 resonator and the phase-noise estimate of the Verilog-A model in both
# ranges. The model bench first fits the model to the transistors at RECORDS_CORNER and leaves its
# .model card in its run folder. MODEL_PARAMS=FILE runs the records on another card instead.
RECORDS_CORNER ?= tt
RECORDS_OUT ?= build/model-records
RECORDS_BENCH := $(RECORDS_OUT)-bench
MODEL_PARAMS ?=

model-records: setup layout model
	if [ -z "$(MODEL_PARAMS)" ]; then \
	  $(SIGNOFF) sim $(CONFIG) model --corner $(RECORDS_CORNER) --samples 0 --out $(RECORDS_BENCH) || exit 1; \
	fi
	$(PYTHON) -m esscat.records --params $(or $(MODEL_PARAMS),$(RECORDS_BENCH)/spec/model/$(RECORDS_CORNER)/esscat_model.inc) \
	  --osdi build/osdi/esscat.osdi --out $(RECORDS_OUT)

# DESIGN RUNS
oscillator: setup model
	$(SIGNOFF) sim $(CONFIG) oscillator --corner tt --samples 0

# Residual feedthrough with the electrode stepped from 20% below to 20% above its 1 pF, at tt and at
# ff_cold, where C_dum and its offset cancel it exactly at nominal, then headroom and the follower
# figures at every corner.
ELECTRODE_STEPS := 0.8e-12,0.9e-12,0.95e-12,1.05e-12,1.1e-12,1.2e-12

review: setup layout model
	for corner in tt ff_cold; do for bench in stability_a stability_b; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 6 --at electrode=$(ELECTRODE_STEPS) \
	    --out build/review/$$bench-$$corner | grep -E "^$$bench"; \
	done; done
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner --samples 0 | head -1; \
	  $(SIGNOFF) sim $(CONFIG) ac_a --corner $$corner --samples 0 | head -1; \
	done

# Each block's shortest bench at the crossings of benches/crossings.toml, six runs at a time. The
# oscillator benches take several minutes a run on the extracted core, so only range B runs, and
# only at ss transistors with bcs passives, 1.08 V and 125 C.
# Every log is kept under build/crossings, and summary.txt holds each run's figures and rows.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply \
	ss_bcs_cold_low ss_bcs_cold_high ss_bcs_hot_low ss_bcs_hot_high \
	ff_wcs_cold_low ff_wcs_cold_high ff_wcs_hot_low ff_wcs_hot_high
CROSSING_BENCHES := ac_a ac_b noise_a stability_a stability_b headroom bias_startup

crossings: setup model
	rm -rf build/crossings; mkdir -p build/crossings
	{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done; \
	  echo ss_bcs_hot_low oscillator_b; } | \
	  xargs -P 6 -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; true'
	{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done; \
	  echo ss_bcs_hot_low oscillator_b; } | while read corner bench; do \
	  grep -E "^$$bench $$corner|^row " build/crossings/$$corner-$$bench.log || \
	    echo "$$bench $$corner: no result, see build/crossings/$$corner-$$bench.log"; \
	done | tee build/crossings/summary.txt

# DATASHEET
# The schematic view runs every corner bench on the schematics, without mismatch samples. The
# benches that always include the core's schematic are left out, because the extracted run has them.
# signoff sim exits non-zero while a row misses, which the view reports and does not stop on.
SCHEMATIC_BENCHES := ac_a ac_b noise_a stability_a stability_b oscillator oscillator_b power bias_startup
JOBS ?= 4

schematic-view: setup model
	$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --samples 0 -j $(JOBS) --out build/views/schematic; \
	  echo "schematic view: signoff sim exited with $$?, rows that miss are in the datasheet"

# Rewrites the results table and the model records of doc/datasheet.md from the last `make signoff`,
# `make schematic-view` and `make model-records`.
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff/esscat build/views/schematic build/model-records

# Only the plots need matplotlib, so CI does not install it.
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(PYTHON) doc/plots.py build/signoff/esscat

clean:
	rm -rf build

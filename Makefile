HOST_PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/esscat.toml
CORE_CONFIG := signoff/tia_core.toml

VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/requirements.stamp
GDS := build/gds/tia_core.gds
OSDI := build/osdi/esscat.osdi

# The layout script needs the klayout module, which the virtual environment lacks, so its Python
# is found before the environment goes on PATH.
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(shell command -v python3),python3)

# The benches' commands and post scripts call python3 through PATH, and signoff passes PATH on to
# them, so the virtual environment comes first in every recipe.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Needs of every simulation
SIMULATION := tools $(VENV_STAMP) $(GDS) $(OSDI)

.DELETE_ON_ERROR:
.PHONY: setup tools test pytest signoff oscillator review study crossings pending layout layout-picture \
	model model-records schematic-view datasheet plots clean

# KIT AND TOOLS
tools:
	@if [ -z "$$PDK_ROOT" ]; then \
	  echo 'missing kit: PDK_ROOT is not set, and the IHP SG13G2 kit is looked for in $$PDK_ROOT/ihp-sg13g2'; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" ]; then \
	  echo "missing kit: $$PDK_ROOT/ihp-sg13g2 (the IHP SG13G2 kit, with libs.tech/ngspice/models inside)"; exit 1; fi
	@for tool in ngspice openvaf $(SIGNOFF) $(HOST_PYTHON); do \
	  command -v $$tool > /dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; \
	done
	@$(LAYOUT_PYTHON) -c "import pya" 2> /dev/null || \
	  { echo "missing tool: $(LAYOUT_PYTHON) has no klayout module, set PYTHON_EXE to a Python that has it"; exit 1; }

# PYTHON ENVIRONMENT
# Debian's python3 is managed by the system (PEP 668) and refuses pip, so every Python step runs
# in a virtual environment under build/. It is made once and filled again when requirements.txt
# changes. An environment without pip, as a failed first try leaves it, is made afresh.
$(VENV_STAMP): requirements.txt
	if ! $(PYTHON) -m pip --version > /dev/null 2>&1; then rm -rf $(VENV); $(HOST_PYTHON) -m venv $(VENV); fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV_STAMP)

# TESTS AND SIGN-OFF
# Both configurations run whole. Their verdicts are kept, and the pending list is printed
# whatever they were.
test: $(SIMULATION)
	$(PYTHON) -m pytest
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	$(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest: tools $(VENV_STAMP)
	$(PYTHON) -m pytest

signoff: $(SIMULATION)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# LAYOUT
# The drawn core, from the kit's PCells. GDS stays in build/ and is never committed. It is drawn
# again when its script or a cell changes. `make layout` draws it every time, because the planted
# faults call it on their patched copies to build them again.
define draw_layout
mkdir -p build/gds
$(LAYOUT_PYTHON) layout/tia_core.py
endef

$(GDS): layout/tia_core.py $(wildcard cells/*.spice) | tools
	$(draw_layout)

layout: tools
	$(draw_layout)

layout-picture: tools $(GDS)
	$(LAYOUT_PYTHON) layout/picture.py $(GDS) doc/tia_core_layout.png

# MODEL
# The Verilog-A model's .osdi stays in build/. `make model` compiles it every time, for the same
# reason as `make layout`.
define compile_model
mkdir -p build/osdi
openvaf model/esscat.va -o $(OSDI)
endef

$(OSDI): model/esscat.va | tools
	$(compile_model)

model: tools
	$(compile_model)

# MODEL RECORDS
# Start-up on a Q 10,000 resonator and the phase-noise estimate of the Verilog-A model in both
# ranges. The model bench first fits the model to the transistors at RECORDS_CORNER and leaves its
# .model card in its run folder, at RECORDS_VDD when it is set. MODEL_PARAMS=FILE runs the records
# on another card instead.
RECORDS_CORNER ?= tt
RECORDS_VDD ?=
RECORDS_OUT ?= build/model-records
RECORDS_BENCH := $(RECORDS_OUT)-bench
RECORDS_RUN := $(RECORDS_CORNER)$(if $(RECORDS_VDD),_vdd_$(RECORDS_VDD))
MODEL_PARAMS ?=

model-records: $(SIMULATION)
	if [ -z "$(MODEL_PARAMS)" ]; then \
	  $(SIGNOFF) sim $(CONFIG) model --corner $(RECORDS_CORNER) $(if $(RECORDS_VDD),--at vdd=$(RECORDS_VDD)) \
	    --samples 0 --out $(RECORDS_BENCH) || exit 1; \
	fi
	$(PYTHON) -m esscat.records --params $(or $(MODEL_PARAMS),$(RECORDS_BENCH)/spec/model/$(RECORDS_RUN)/esscat_model.inc) \
	  --osdi $(OSDI) --out $(RECORDS_OUT)

# DESIGN RUNS
oscillator: $(SIMULATION)
	$(SIGNOFF) sim $(CONFIG) oscillator --corner tt --samples 0

# Residual feedthrough with the electrode stepped from 20% below to 20% above its 1 pF at every
# corner in both ranges, then headroom and the follower figures at every corner. The calls run one
# after another with a process a step, so the target holds at most six, signoff's own included.
# Each run keeps its folder under build/review, and summary.txt gathers the figure lines for the
# datasheet.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
ELECTRODE_STEPS := 0.8e-12,0.9e-12,1e-12,1.1e-12,1.2e-12
REVIEW_JOBS ?= 5

review: $(SIMULATION)
	rm -rf build/review; mkdir -p build/review
	{ for corner in $(CORNERS); do for bench in stability_a stability_b; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 -j $(REVIEW_JOBS) --at electrode=$(ELECTRODE_STEPS) \
	    --out build/review/$$bench-$$corner | grep -E "^$$bench"; \
	done; done; \
	for corner in $(CORNERS); do for bench in headroom ac_a; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 \
	    --out build/review/$$bench-$$corner | grep -E "^$$bench"; \
	done; done; } | tee build/review/summary.txt

# The driver study: the TIA at the five corners, the loop probe and the driver's stage outputs at
# both supply ends, and the residual loop with the electrode stepped. doc/driver_study.txt is the
# script's output and names these runs.
study: $(SIMULATION)
	rm -rf build/study; mkdir -p build/study
	$(SIGNOFF) sim doc/study.toml ac_a ac_b --samples 0 -j 6 --out build/study/tia > build/study/tia.log || true
	$(SIGNOFF) sim doc/study.toml probe_a probe_b driver_stages_a driver_stages_b --samples 0 -j 6 \
	  --at vdd=1.08,1.32 --out build/study/supply > build/study/supply.log || true
	$(SIGNOFF) sim doc/study.toml stability_a stability_b --samples 0 -j 6 --at vdd=1.08,1.32 \
	  --at electrode=0.9e-12,1e-12,1.1e-12 --out build/study/electrode > build/study/electrode.log || true
	$(PYTHON) doc/driver_study.py build/study > doc/driver_study.txt

# Each block's shortest bench at the crossings of benches/crossings.toml, six runs at a time. The
# oscillator benches take several minutes a run on the extracted core, so only range B runs, and
# only at ss transistors with bcs passives, 1.08 V and 125 C.
# Every log is kept under build/crossings, and summary.txt holds each run's figures and rows.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply \
	ss_bcs_cold_low ss_bcs_cold_high ss_bcs_hot_low ss_bcs_hot_high \
	ff_wcs_cold_low ff_wcs_cold_high ff_wcs_hot_low ff_wcs_hot_high
CROSSING_BENCHES := ac_a ac_b noise_a stability_a stability_b headroom bias_startup

crossings: $(SIMULATION)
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

schematic-view: $(SIMULATION)
	$(SIGNOFF) sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --samples 0 -j $(JOBS) --out build/views/schematic; \
	  echo "schematic view: signoff sim exited with $$?, rows that miss are in the datasheet"

# Rewrites the results table and the model records of doc/datasheet.md from the last `make signoff`,
# `make schematic-view` and `make model-records`.
datasheet: $(VENV_STAMP)
	$(PYTHON) doc/datasheet.py build/signoff/esscat build/views/schematic build/model-records

# Only the plots need matplotlib, so CI does not install it.
$(VENV)/plots.stamp: doc/requirements.txt $(VENV_STAMP)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	touch $@

plots: $(VENV)/plots.stamp
	$(PYTHON) doc/plots.py build/signoff/esscat

clean:
	rm -rf build

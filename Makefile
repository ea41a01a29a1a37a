# quasibandgap build and checks

CONFIG := signoff/quasibandgap.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_CONFIG := signoff/qbg_core.toml

# Fail a recipe when any command of a pipe fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all core layout picture layoutcheck typical test unit signoff pending spread300 steps tian area crossings modelsweeps mutations plots clean

all: core

# Type out the core netlist from its sizes
core: cells/qbg_core.spice benches/cuts.spice

cells/qbg_core.spice: cells/make_qbg_core.py
	$(PYTHON) cells/make_qbg_core.py

# Type out the loop cuts from the top level
benches/cuts.spice: benches/make_cuts.py cells/quasibandgap.spice
	$(PYTHON) benches/make_cuts.py

# Draw the core from the kit's PCells
layout: build/gds/qbg_core.gds

build/gds/qbg_core.gds: cells/make_qbg_core.py $(wildcard layout/*.py)
	$(KLAYOUT_PYTHON) layout/qbg_core.py

# Write the layout picture of the datasheet
picture: build/gds/qbg_core.gds
	$(KLAYOUT_PYTHON) layout/qbg_core.py doc/qbg_core.png

build/extracted/qbg_core.spice: build/gds/qbg_core.gds
	signoff extract $(CORE_CONFIG) qbg_core

# Count the resistor units of the extracted core, and measure LU.b and the wide-metal spaces
layoutcheck: build/extracted/qbg_core.spice
	$(PYTHON) -m qbg.unitcount build/extracted/qbg_core.spice
	$(KLAYOUT_PYTHON) layout/rules.py build/gds/qbg_core.gds qbg_core

# Run the whole circuit at typical: VREF, supply current and TC
typical: core
	signoff sim $(CONFIG) dc --corner typical --samples 0
	signoff sim $(CONFIG) supply --corner typical
	signoff sim $(CONFIG) tc --corner typical

# Pass the tests: unit tests, the whole sign-off, then the open items
test: unit layoutcheck signoff pending

unit: core
	$(PYTHON) -m pytest -q tests

signoff: core layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Record the VREF spread over 300 mismatch samples in runs/
spread300: core layout
	mkdir -p runs
	{ echo "VREF over 300 mismatch samples at typical, extracted core (make spread300, commit $$(git rev-parse --short HEAD))"; \
	  signoff sim $(CONFIG) dc --corner typical --samples 300 -j 2; \
	} 2>&1 | tee runs/spread300.txt

# Record the closed-loop step estimates of both loop margins at every corner in runs/
steps: core layout
	mkdir -p runs
	{ echo "Step estimates of both loop margins, extracted core (make steps, commit $$(git rev-parse --short HEAD))"; \
	  for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) loopstep --corner $$corner --samples 0 -j 1; \
		signoff sim $(CONFIG) bufferstep --corner $$corner --samples 0 -j 1; \
	  done; \
	} 2>&1 | tee runs/steps.txt

# Record both loop margins at every corner, the AC analyses where Newton converges,
# and a run at half the tone amplitude, in runs/
tian: core layout
	mkdir -p runs
	{ echo "Loop margins by Tian's injection and by AC analysis, extracted core (make tian, commit $$(git rev-parse --short HEAD))"; \
	for corner in typical slow_cold fast_hot; do \
		for bench in loop buffer; do \
			time signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1; \
		done; \
	done; \
	for corner in typical slow_cold; do \
		signoff sim signoff/loopac.toml loopac bufferac --corner $$corner --samples 0 -j 1; \
	done; \
	signoff sim $(CONFIG) loop buffer --corner typical --samples 0 -j 1 --at tone_scale=0.5; \
	} 2>&1 | tee runs/tian.txt

# Record the area estimate of the blocks that are not drawn in runs/
area:
	mkdir -p runs
	{ echo "Area estimate of the undrawn blocks (make area, commit $$(git rev-parse --short HEAD))"; \
	  $(PYTHON) -m qbg.area; \
	} | tee runs/area.txt

# Run the shortest bench of each block at the crossings of the specification's ranges,
# two at a time, and record every figure or failure in runs/
crossings: core
	mkdir -p runs
	$(PYTHON) -m qbg.crossings build/crossings runs/crossings.txt

# Predict from the error model what the transistors cannot give in CI time: VREF over
# temperature at every code, and over temperature and supply, at every corner
MODEL_CELLS := ["qbg_core", "qbg_opamp", "qbg_startup", "qbg_trim", "qbg_buffer", "qbg_pdctl"]
MODEL_SWEEPS := build/model/model_sweeps.toml
# Taken once, before any record is written
MODEL_COMMIT := $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!runs' || echo ' with uncommitted changes')

modelsweeps: core layout
	mkdir -p build/model runs
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "modelcodes"\ncommand = "python3 -m model.sweep codes"\ncell = $(MODEL_CELLS)\n\n[[bench]]\nname = "modelgrid"\ncommand = "python3 -m model.sweep grid"\ncell = $(MODEL_CELLS)\n' > $(MODEL_SWEEPS)
	for sweep in codes grid; do \
		{ echo "Error model predictions (make modelsweeps, commit $(MODEL_COMMIT)), not transistor simulations"; \
		  signoff sim $(MODEL_SWEEPS) model$$sweep --samples 0 -j 2 2>&1 || echo "model$$sweep: signoff sim failed"; \
		  for corner in typical slow_cold fast_hot; do \
			echo; echo "$$corner:"; grep -v "^model: .*Nx=" build/signoff/model_sweeps.sim.model$$sweep/spec/model$$sweep/$$corner/command.log; \
		  done; } | tee runs/model_$$sweep.txt; \
	done

# Apply each deliberate test bug of tests/mutations to a scratch copy, and record which
# tests catch it
mutations:
	mkdir -p runs
	$(PYTHON) tests/mutations/run.py runs/model_mutations.txt

# Draw the datasheet's plots from the runs of the last make test
plots:
	$(PYTHON) -m qbg.plots build/signoff/quasibandgap/spec doc | tee runs/plots.txt

clean:
	rm -rf build

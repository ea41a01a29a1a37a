# quasibandgap build and checks

CONFIG := signoff/quasibandgap.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_CONFIG := signoff/qbg_core.toml

# Fail a recipe when any command of a pipe fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all core layout extraction picture layoutcheck typical test unit signoff pending spread300 steps tian startupstep area crossings modelsweeps mutations plots clean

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

# Give the extracted junctions the schematic's selft=0, so that the macro's benches
# simulate one junction model on the schematic and on the drawn core
extraction: build/extracted/qbg_core_selft0.spice

build/extracted/qbg_core_selft0.spice: build/extracted/qbg_core.spice qbg/selft.py
	$(PYTHON) -m qbg.selft $< $@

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

signoff: core layout extraction
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Record the VREF spread over 300 mismatch samples in runs/
spread300: core layout extraction
	mkdir -p runs
	{ echo "VREF over 300 mismatch samples at typical, extracted core (make spread300, commit $$(git rev-parse --short HEAD))"; \
	  signoff sim $(CONFIG) dc --corner typical --samples 300 -j 2; \
	} 2>&1 | tee runs/spread300.txt

# Record the closed-loop step estimates of both loop margins at every corner in runs/
steps: core layout extraction
	mkdir -p runs
	{ echo "Step estimates of both loop margins, extracted core (make steps, commit $$(git rev-parse --short HEAD))"; \
	  for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) loopstep --corner $$corner --samples 0 -j 1; \
		signoff sim $(CONFIG) bufferstep --corner $$corner --samples 0 -j 1; \
	  done; \
	} 2>&1 | tee runs/steps.txt

# Record both loop margins at every corner, the AC analyses where Newton converges,
# and a run at half the tone amplitude, in runs/
tian: core layout extraction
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

# Check the 2 us step of the 10 ms start-up ramp against 0.05 us on a 1 ms ramp at every
# corner, from copies of the start-up deck under build/, and record both figures in runs/
STARTUP_STEP := build/startupstep

startupstep: core layout extraction
	mkdir -p $(STARTUP_STEP) runs
	sed -e 's/pwl(0 0 10m {vdd})/pwl(0 0 1m {vdd})/' -e 's/10\.1m/1.1m/g' benches/startup.sp > $(STARTUP_STEP)/own.sp
	sed -e 's/^tran 10u 1\.1m 0 2u uic$$/tran 0.05u 1.1m 0 0.05u uic/' $(STARTUP_STEP)/own.sp > $(STARTUP_STEP)/fine.sp
	grep -q 'pwl(0 0 1m {vdd})' $(STARTUP_STEP)/own.sp && grep -q '^tran 10u 1\.1m 0 2u uic$$' $(STARTUP_STEP)/own.sp \
		&& grep -q '^tran 0\.05u 1\.1m 0 0\.05u uic$$' $(STARTUP_STEP)/fine.sp \
		|| { echo "error: startupstep: benches/startup.sp no longer has the ramp or the tran line that this target edits"; exit 1; }
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "startupown"\ndeck = "$(STARTUP_STEP)/own.sp"\n\n[[bench]]\nname = "startupfine"\ndeck = "$(STARTUP_STEP)/fine.sp"\n' > $(STARTUP_STEP)/startupstep.toml
	{ echo "VREF after a 1 ms supply ramp with the start-up deck's own 2 us step and with 0.05 us, extracted core (make startupstep, commit $(MODEL_COMMIT))"; \
	  failed=0; \
	  for corner in typical slow_cold fast_hot; do \
		signoff sim $(STARTUP_STEP)/startupstep.toml startupown startupfine --corner $$corner --samples 0 -j 2 \
			--out $(STARTUP_STEP)/$$corner 2>&1 | grep -v '^row '; \
		own=$$(sed -n 's/^vref_v = //p' $(STARTUP_STEP)/$$corner/spec/startupown/$$corner/run.log); \
		fine=$$(sed -n 's/^vref_v = //p' $(STARTUP_STEP)/$$corner/spec/startupfine/$$corner/run.log); \
		if [ -z "$$own" ] || [ -z "$$fine" ]; then echo "$$corner: no figure from one of the two steps"; failed=1; continue; fi; \
		awk -v own="$$own" -v fine="$$fine" -v corner=$$corner 'BEGIN { difference = (own - fine) * 1e3; \
			printf "%s: VREF %.6f V with 2 us, %.6f V with 0.05 us, difference %.3f mV (at most 0.6 mV)\n", corner, own, fine, difference; \
			exit (difference > 0.6 || difference < -0.6) }' || failed=1; \
	  done; \
	  exit $$failed; \
	} | tee runs/startupstep.txt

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

modelsweeps: core layout extraction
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

# quasibandgap build and checks

CONFIG := signoff/quasibandgap.toml
PYTHON ?= python3

# Fail a recipe when any command of a pipe fails
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all core typical test unit signoff pending spread300 steps clean

all: core

# Type out the core netlist from its sizes
core: cells/qbg_core.spice

cells/qbg_core.spice: cells/make_qbg_core.py
	$(PYTHON) cells/make_qbg_core.py

# Run the whole circuit at typical: VREF, supply current and TC
typical: core
	signoff sim $(CONFIG) dc --corner typical --samples 0
	signoff sim $(CONFIG) supply --corner typical
	signoff sim $(CONFIG) tc --corner typical

# Pass the tests: unit tests, the whole sign-off, then the open items
test: unit signoff pending

unit: core
	$(PYTHON) -m pytest -q tests

signoff: core
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Record the VREF spread over 300 mismatch samples in runs/
spread300: core
	mkdir -p runs
	signoff sim $(CONFIG) dc --corner typical --samples 300 | tee runs/spread300.txt

# Record the closed-loop step estimates of both loop margins at every corner in runs/
steps: core
	mkdir -p runs
	for corner in typical slow_cold fast_hot; do \
		signoff sim $(CONFIG) loopstep --corner $$corner --samples 0; \
		signoff sim $(CONFIG) bufferstep --corner $$corner --samples 0; \
	done 2>&1 | tee runs/steps.txt

clean:
	rm -rf build

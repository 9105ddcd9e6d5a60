CONFIG := signoff/hadvane.toml
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
SIM := signoff sim $(CONFIG)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# review runs: make -k review
.PHONY: layout function check test signoff pending ac im3 acquire cmfb startup intsweep vtoisweep pdetmm \
	filterac relock twotone loopamp_ac review sweeps pdet-mismatch acquire-range cputime

function:
	$(SIM) function --corner $(CORNER)

# the drawn core and its picture; PYTHON_EXE must have the klayout module
layout:
	@mkdir -p build/layout doc
	$(PYTHON_EXE) layout/core.py build/layout/core.gds doc/core_layout.png

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: pending
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

ac im3 acquire cmfb startup intsweep vtoisweep pdetmm filterac relock twotone loopamp_ac:
	$(SIM) $@ --corner $(CORNER)

# review runs, recorded in runs/ (pass or fail)
review: sweeps pdet-mismatch acquire-range runs/filterac_tt.txt runs/filterac_fast.txt runs/filterac_slow.txt runs/relock_tt.txt \
	runs/twotone_fast.txt runs/loopamp_ac.txt cputime

sweeps: runs/intsweep_slow.txt runs/intsweep_fast.txt runs/vtoisweep_slow.txt runs/vtoisweep_fast.txt

runs/%_slow.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner slow | tee $@

runs/%_fast.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner fast | tee $@

runs/%_tt.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner tt | tee $@

pdet-mismatch: runs/pdetmm_samples_tt.txt

runs/pdetmm_samples_tt.txt: FORCE
	@mkdir -p runs
	$(SIM) pdetmm --corner tt --samples 8 | tee $@

acquire-range: runs/acquire_fast_1p8mhz.txt runs/acquire_slow_2p2mhz.txt

runs/acquire_fast_1p8mhz.txt: FORCE
	@mkdir -p runs
	$(SIM) acquire --corner fast --at fref=1.8e6 | tee $@

runs/acquire_slow_2p2mhz.txt: FORCE
	@mkdir -p runs
	$(SIM) acquire --corner slow --at fref=2.2e6 | tee $@

runs/loopamp_ac.txt: FORCE
	@mkdir -p runs
	for corner in tt slow fast slow_cold; do $(SIM) loopamp_ac --corner $$corner; done | tee $@

cputime:
	@mkdir -p runs
	( time -p $(SIM) function --corner tt ) 2>&1 | tail -n 8 | tee runs/cputime_function_tt.txt

FORCE:

CONFIG := signoff/hadvane.toml
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 2
SIM := signoff sim $(CONFIG) -j $(JOBS)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# review runs: make -k review
.PHONY: layout layout-lvt function check test signoff pending ac im3 acquire overrange cmfb startup intsweep vtoisweep pdetmm \
	filterac relock twotone loopamp_ac review sweeps pdet-mismatch acquire-range cputime \
	integrator-review filter-mismatch loopgain pdpulse loopgain-runs pdpulse-runs acquire-ceiling-mismatch crossings fault-corners loopamp-mismatch \
	model model-records datasheet rtl logic

function:
	$(SIM) function --corner $(CORNER)

# the drawn core and its picture, by the first of these pythons that has the klayout module
LAYOUT_PYTHONS := $(PYTHON_EXE) python3 /opt/eda/bin/python3
LAYOUT_PYTHON = $(firstword $(foreach candidate,$(LAYOUT_PYTHONS),$(shell $(candidate) -c 'import klayout.db, klayout.lay' >/dev/null 2>&1 && echo $(candidate))))

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: no python with the klayout module among: $(LAYOUT_PYTHONS); set PYTHON_EXE" >&2; exit 1; }
	@mkdir -p build/layout doc
	$(LAYOUT_PYTHON) layout/core.py build/layout/core.gds doc/core_layout.png

# the held-overdrive core (core_lvt), its picture and its extraction with parallel fingers merged,
# which the benches on core_lvt simulate
layout-lvt:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout-lvt: no python with the klayout module among: $(LAYOUT_PYTHONS); set PYTHON_EXE" >&2; exit 1; }
	@mkdir -p build/layout doc
	$(LAYOUT_PYTHON) layout/core_lvt.py build/layout/core_lvt.gds doc/core_lvt_layout.png
	@rm -rf build/layout/core_lvt_magic
	signoff extract signoff/core_lvt.toml core_lvt --to build/layout/core_lvt_magic
	$(PYTHON) scripts/merge_fingers.py build/layout/core_lvt_magic/core_lvt.spice build/layout/core_lvt_merged.spice

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# the whole IP on the extracted core, then the drawn cores judged alone
signoff: pending layout layout-lvt rtl
	signoff run $(CONFIG)
	signoff run signoff/core_lvt.toml
	signoff run signoff/core.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the band calibration: its Icarus benches, and its RTL compiled for d_cosim
logic:
	$(SIM) logic

rtl: build/rtl/bandcal_cosim.so

# d_cosim library by ngspice's vlnggen and Verilator
# "--" keeps ngspice from reading Verilator's options as its own. vlnggen names its output after a
# .v source, so .sv sources leave ".so" in its folder. Verilator stops on any warning, so the width
# and latch warnings are waived. --x-initial-edge makes the first low of reset_n a falling edge as
# in Icarus, or the flops would keep zero until the first clock edge.
build/rtl/bandcal_cosim.so: rtl/bandcal_cosim.sv rtl/bandcal.sv
	@rm -rf build/rtl/vlnggen && mkdir -p build/rtl/vlnggen
	cd build/rtl/vlnggen && ngspice -- vlnggen --build-jobs 2 -Wno-WIDTHEXPAND -Wno-COMBDLY --x-initial-edge \
	  --top-module bandcal_cosim $(abspath $^) > build.log 2>&1 || { cat build.log; exit 1; }
	@test -f build/rtl/vlnggen/.so || { cat build/rtl/vlnggen/build.log; echo "rtl: vlnggen wrote no library" >&2; exit 1; }
	mv build/rtl/vlnggen/.so $@

runs/bandcal_cosim_tt.txt: rtl FORCE
	@mkdir -p runs
	{ ( time -p $(SIM) bandcal_cosim --corner tt ) 2>&1; \
	  grep "Total analysis time" build/signoff/hadvane.sim.bandcal_cosim/spec/bandcal_cosim/tt/run.log; } | tee $@

# the calibration's analog blocks around the same RTL; user time is the cpu time of the run
runs/calif_cosim_tt.txt: rtl FORCE
	@mkdir -p runs
	( time -p $(SIM) calif_cosim --corner tt ) 2>&1 | tee $@

ac im3 acquire overrange cmfb startup intsweep vtoisweep pdetmm filterac relock twotone loopamp_ac loopgain pdpulse:
	$(SIM) $@ --corner $(CORNER)

# review runs, recorded in runs/ (pass or fail)
review: sweeps pdet-mismatch acquire-range runs/filterac_tt.txt runs/filterac_fast.txt runs/filterac_slow.txt runs/relock_tt.txt \
	runs/twotone_fast.txt runs/loopamp_ac.txt cputime loopgain-runs pdpulse-runs acquire-ceiling-mismatch

sweeps: runs/intsweep_slow.txt runs/intsweep_slow_cold.txt runs/intsweep_fast.txt runs/vtoisweep_slow.txt runs/vtoisweep_fast.txt

runs/%_slow.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner slow | tee $@

runs/%_fast.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner fast | tee $@

runs/%_slow_cold.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner slow_cold | tee $@

runs/%_tt.txt: FORCE
	@mkdir -p runs
	$(SIM) $* --corner tt | tee $@

# integrator block runs at every corner that they bear on
integrator-review: runs/intsweep_slow.txt runs/intsweep_slow_cold.txt runs/intsweep_fast.txt \
	runs/cmfb_tt.txt runs/cmfb_slow.txt runs/cmfb_fast.txt runs/cmfb_slow_cold.txt \
	runs/filter_noise_tt.txt runs/filter_noise_slow.txt runs/filter_noise_fast.txt runs/filter_noise_slow_cold.txt \
	runs/filter_twotone_tt.txt runs/filter_twotone_slow.txt runs/filter_twotone_fast.txt runs/filter_twotone_slow_cold.txt \
	filter-mismatch

filter-mismatch:
	@mkdir -p runs
	for corner in tt slow fast slow_cold; do \
	  $(SIM) filter_mismatch --corner $$corner --samples 8 | tee runs/filter_mismatch_samples_$$corner.txt; done
	for group in native tail load cap; do \
	  settings="--at mm_native=0 --at mm_tail=0 --at mm_load=0 --at mm_cap=0"; \
	  $(SIM) filter_mismatch --corner tt --samples 8 $${settings/mm_$$group=0/mm_$$group=1}; \
	done | tee runs/filter_mismatch_groups_tt.txt

loopgain-runs: runs/loopgain_tt.txt runs/loopgain_slow.txt runs/loopgain_fast.txt runs/loopgain_slow_cold.txt

pdpulse-runs: runs/pdpulse_tt.txt runs/pdpulse_slow.txt runs/pdpulse_fast.txt runs/pdpulse_slow_cold.txt

acquire-ceiling-mismatch: runs/acquire_slow_ceiling_samples.txt runs/acquire_fast_ceiling_samples.txt

runs/acquire_%_ceiling_samples.txt: FORCE
	@mkdir -p runs
	$(SIM) acquire --corner $* --samples 8 --at tune_start=1 | tee $@

loopamp-mismatch: runs/loopamp_ac_samples_slow.txt

runs/loopamp_ac_samples_slow.txt: FORCE
	@mkdir -p runs
	$(SIM) loopamp_ac --corner slow --samples 8 | tee $@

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

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := fast_hot_low slow_rc_low fast_rc_high
CROSSING_BENCHES := startup cmfb intsweep filterac pdetmm vtoisweep loopamp_ac

CROSSINGS_RECORD ?= runs/crossings.txt

crossings: layout
	@mkdir -p runs
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim review/crossings.toml $$bench --corner $$corner; done; done | tee $(CROSSINGS_RECORD)

# the planted circuit fault on a copy of the tracked files, its row at every corner
fault-corners:
	@mkdir -p runs
	rm -rf build/fault_copy && mkdir -p build/fault_copy
	git ls-files -z | tar --null -T - -cf - | tar -xf - -C build/fault_copy
	cd build/fault_copy && patch -p1 < tests/faults/termination_swapped.patch && \
	  { for corner in tt slow fast slow_cold; do signoff sim signoff/hadvane.toml cmfb --corner $$corner || true; done; \
	    echo "Planted fault tests/faults/termination_swapped.patch, schematic integrator; a missed row is a catch."; } \
	  | tee ../../runs/fault_termination_swapped_cmfb.txt

# the model bench at every corner, then the long model records and the model's IM3 plot
MODEL_CORNERS := tt slow fast slow_cold

model: layout-lvt rtl
	$(SIM) model
	$(MAKE) model-records

model-records:
	@mkdir -p runs
	$(PYTHON) scripts/model_records.py runs/model_records.txt doc/model_im3.png $(MODEL_CORNERS)

# datasheet plots from the waveforms of the last whole sign-off run, and the model's records
datasheet: model
	$(PYTHON) scripts/plots.py build/signoff/hadvane/spec

FORCE:

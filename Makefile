CONFIG := signoff/hadvane.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: function check test signoff ac im3 acquire cmfb startup intsweep vtoisweep pdetmm \
	sweeps relock filter-ac cputime plots

function:
	signoff sim $(CONFIG) function --corner $(CORNER)

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ac im3 acquire cmfb startup intsweep vtoisweep pdetmm:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

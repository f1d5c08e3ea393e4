PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yerva.toml

include rtl/rtl.mk

.PHONY: all test pytest signoff vco nyquist tune trip describing clean

all: rtl

# CI
test: rtl pytest rtl-tb signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# DESIGN RUNS, ONE BENCH AT THE TYPICAL CORNER WITHOUT MISMATCH
vco nyquist tune trip describing buffer: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

clean:
	rm -rf build

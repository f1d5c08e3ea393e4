PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yerva.toml

include rtl/rtl.mk

.PHONY: all test pytest signoff vco nyquist tune trip describing buffer bank tail stress cm_kick \
        bank_step mismatch crossings clean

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
vco nyquist tune trip describing buffer bank tail: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# Benches whose rows sit at one other corner
stress cm_kick: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner ff_cold --samples 0
bank_step: rtl
	$(SIGNOFF) sim $(CONFIG) $@ --corner ss_hot --samples 0

# RECORDED RUNS OUTSIDE CI
# Each run goes on past a failure, and doc/verification.rst keeps the results with their commands.
MISMATCH := build/mismatch
mismatch: rtl
	-$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 30 --out $(MISMATCH)/trip-tt
	-$(SIGNOFF) sim $(CONFIG) trip --corner ss_hot --samples 30 --out $(MISMATCH)/trip-ss_hot
	-$(SIGNOFF) sim $(CONFIG) tail --corner tt --samples 30 --out $(MISMATCH)/tail-tt
	-$(SIGNOFF) sim $(CONFIG) vco --corner ss_hot --seed 7 --samples 10 --out $(MISMATCH)/vco-ss_hot

# Slow and cold at the top supply, fast and hot at the bottom one, then passives against transistors
CROSSINGS := build/crossings
CROSSING_BENCHES := describing trip bank buffer tail stress vco
crossings: rtl
	-for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at vdd=1.98 --samples 0 \
	    --out $(CROSSINGS)/$$bench-ss_cold_1v98; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_cold --at vdd=1.62 --at temp=125 --samples 0 \
	    --out $(CROSSINGS)/$$bench-ff_hot_1v62; \
	done
	-for corner in ss_hot_rclow ff_cold_rchigh; do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out $(CROSSINGS)/$$bench-$$corner; \
	done; done

clean:
	rm -rf build

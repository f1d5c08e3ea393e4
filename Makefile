PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yerva.toml

include rtl/rtl.mk

.PHONY: all test pytest signoff vco nyquist tune trip describing layout layout-png clean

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

# CORE LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := colpitts tail_dac cap_bank
PYTHON_EXE ?= python3

layout: $(CORE_CELLS:%=build/layout/yerva_%.gds)

# One Magic run per cell, because a generated cell written into a second GDS in the same run
# loses its poly resistor marker.
build/layout/yerva_%.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_CELLS=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/yerva_$*.log 2>&1 \
		|| { tail -20 build/layout/yerva_$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/picture.py doc/layout.png $(CORE_CELLS:%=build/layout/yerva_%.gds)

clean:
	rm -rf build

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yerva.toml

include rtl/rtl.mk

.PHONY: all test pytest signoff vco nyquist tune trip describing layout layout-png extracted clean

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

# Magic extracts every finger as a transistor of its own, which makes the extracted core many
# times slower to simulate, so the parallel fingers are merged before the benches use it.
extracted: layout
	$(SIGNOFF) extract -j 2 -D netlist= signoff/core.toml $(CORE_CELLS:%=yerva_%)
	@mkdir -p build/merged
	for cell in $(CORE_CELLS); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/yerva_$$cell.spice build/merged/yerva_$$cell.spice \
			cells/yerva_$$cell.spice || exit 1; \
	done

clean:
	rm -rf build

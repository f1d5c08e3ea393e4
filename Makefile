PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/yerva.toml

include rtl/rtl.mk

.PHONY: all test pytest signoff model-table vco nyquist tune trip describing buffer bank tail stress cm_kick \
        bank_step mismatch crossings banks powerup layout layout-png extracted flow flow-png plots results clean

all: rtl

# CI
test: rtl pytest rtl-tb signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The core's run goes beside the whole IP's, whose last bench runs alone for minutes. Its log is
# printed once both have ended, and either run's failure fails the target.
signoff: rtl extracted
	@mkdir -p build
	$(SIGNOFF) run signoff/core.toml > build/signoff-core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	wait $$core || status=1; \
	cat build/signoff-core.log; \
	exit $$status
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

# DESIGN RUNS, ONE BENCH AT THE TYPICAL CORNER WITHOUT MISMATCH
vco nyquist tune trip describing buffer bank tail: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# DATASHEET
# Both read finished runs and simulate nothing. SIGNOFF_RUN is the spec folder of a sign-off run,
# MODEL_RUNS the model runs of make model-table or a spec folder that holds the model bench.
SIGNOFF_RUN ?= build/signoff/yerva/spec
MODEL_RUNS ?= build/model-table

plots:
	$(PYTHON) doc/plots.py $(SIGNOFF_RUN) $(MODEL_RUNS)

results:
	$(PYTHON) doc/results.py $(SIGNOFF_RUN)

# CORE LAYOUT
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAF_CELLS := colpitts tail_dac cap_bank
CORE_CELLS := $(LEAF_CELLS) core
PYTHON_EXE ?= python3

layout: $(CORE_CELLS:%=build/layout/yerva_%.gds)

# One Magic run per cell, because a generated cell written into a second GDS in the same run
# loses its poly resistor marker. The assembly, yerva_core, reads the leaf cells' GDS read-only
# instead of drawing them again, so each leaf keeps its marker and stays exactly as signed off.
build/layout/yerva_core.gds: $(LEAF_CELLS:%=build/layout/yerva_%.gds)

build/layout/yerva_%.gds: layout/core.tcl
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_CELLS=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/yerva_$*.log 2>&1 \
		|| { tail -20 build/layout/yerva_$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/picture.py doc/layout.png build/layout/yerva_core.gds

# Magic extracts every finger as a transistor of its own, which makes the extracted core many
# times slower to simulate, so the parallel fingers are merged before the benches use it.
extracted: layout
	$(SIGNOFF) extract -j 2 -D netlist= signoff/core.toml $(CORE_CELLS:%=yerva_%)
	@mkdir -p build/merged
	for cell in $(LEAF_CELLS); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/yerva_$$cell.spice build/merged/yerva_$$cell.spice \
			cells/yerva_$$cell.spice || exit 1; \
	done
	$(PYTHON) layout/merge_fingers.py build/extracted/yerva_core.spice build/merged/yerva_core.spice \
		cells/yerva_core.spice $(LEAF_CELLS:%=cells/yerva_%.spice)

# CALIBRATION LOGIC THROUGH THE STOCK OPENROAD FLOW
# The flow bench runs this target. Its work folder is build/flow.
FLOW_GDS := build/flow/results/sky130hd/yerva_cal/base/6_final.gds

flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS):
	$(PYTHON) flow/run.py

flow-png: $(FLOW_GDS)
	$(PYTHON_EXE) flow/picture.py doc/flow.png $(FLOW_GDS)

# Benches whose rows sit at one other corner
stress cm_kick: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner ff_cold --samples 0
bank_step: rtl extracted
	$(SIGNOFF) sim $(CONFIG) $@ --corner ss_hot --samples 0

# RECORDED RUNS OUTSIDE CI
# Each run goes on past a failure, and doc/verification.rst keeps the results with their commands.
MISMATCH := build/mismatch
mismatch: rtl extracted
	-$(SIGNOFF) sim $(CONFIG) trip --corner tt --samples 30 --out $(MISMATCH)/trip-tt
	-$(SIGNOFF) sim $(CONFIG) trip --corner ss_hot --samples 30 --out $(MISMATCH)/trip-ss_hot
	-$(SIGNOFF) sim $(CONFIG) tail --corner tt --samples 30 --out $(MISMATCH)/tail-tt
	-$(SIGNOFF) sim $(CONFIG) vco --corner ss_hot --seed 7 --samples 10 --out $(MISMATCH)/vco-ss_hot

# Slow and cold at the top supply, fast and hot at the bottom one, then passives against transistors
CROSSINGS := build/crossings
CROSSING_BENCHES := describing trip bank buffer tail stress vco
crossings: rtl extracted
	-for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold --at vdd=1.98 --samples 0 \
	    --out $(CROSSINGS)/$$bench-ss_cold_1v98; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_cold --at vdd=1.62 --at temp=125 --samples 0 \
	    --out $(CROSSINGS)/$$bench-ff_hot_1v62; \
	done
	-for corner in ss_hot_rclow ff_cold_rchigh; do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    --out $(CROSSINGS)/$$bench-$$corner; \
	done; done

# Power-up at the four corners, RST_N released each of POWERUP_WAITS (ns) after a 100 ns supply
# ramp, then the EN edge on a settled supply that each should match. The pin table's wait is read
# from these runs.
POWERUP := build/powerup
POWERUP_WAITS ?= 200 400 600 800 1000
POWERUP_CORNERS := tt,ss_hot,ss_cold,ff_cold
powerup: rtl extracted
	-for wait in $(POWERUP_WAITS); do \
	  $(SIGNOFF) sim $(CONFIG) powerup -D powerup_wait_ns=$$wait --corner $(POWERUP_CORNERS) --samples 0 -j 2 \
	    --out $(POWERUP)/wait$$wait > $(POWERUP)-wait$$wait.log 2>&1 & \
	done; \
	$(SIGNOFF) sim $(CONFIG) vco --corner $(POWERUP_CORNERS) --samples 0 -j 2 --out $(POWERUP)/enable \
	  > $(POWERUP)-enable.log 2>&1 & \
	wait; cat $(POWERUP)-wait*.log $(POWERUP)-enable.log

# Bank codes 0 to 3 at ff_cold, where the tank loses least. At ff and 125 C the same bank codes are
# own rows of the sign-off run, with mismatch.
BANKS := build/banks
banks: rtl extracted
	-for bench in vco_bank0 vco_bank1 vco_bank2 vco_bank3; do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_cold --samples 0 --out $(BANKS)/$$bench-ff_cold & \
	done; wait

clean:
	rm -rf build

# MODEL TABLE FOR THE LOGIC BENCH
# The model bench at each corner writes its amplitude against code; tb/model_amplitude.txt is
# typed from those four runs and committed with this target as its generator.
MODEL_TABLE_RUNS := build/model-table
MODEL_CORNERS := tt ss_hot ss_cold ff_cold

model-table: rtl extracted
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_TABLE_RUNS)/$$corner & \
	done; wait
	$(PYTHON) benches/model_table.py tb/model_amplitude.txt $(MODEL_TABLE_RUNS) $(MODEL_CORNERS)

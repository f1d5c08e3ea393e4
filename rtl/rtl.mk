IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
RTL_BUILD := build/rtl

.PHONY: rtl rtl-tb logic-bench reset-test

rtl: $(RTL_BUILD)/yerva_cal_logic.spice

# The whole-circuit run simulates the synthesised gates as XSPICE primitives, which back up with
# the analog time step. Outputs of a d_cosim instance were lost when ngspice backed up.
$(RTL_BUILD)/yerva_cal.json: rtl/yerva_cal.sv
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -p "read_slang $<; synth -top yerva_cal -flatten; \
	  dfflegalize -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01; \
	  abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean; write_json $@"

$(RTL_BUILD)/yerva_cal_logic.spice: $(RTL_BUILD)/yerva_cal.json rtl/gates.py
	$(PYTHON) rtl/gates.py $< > $@

$(RTL_BUILD)/yerva_cal_tb.vvp: rtl/yerva_cal.sv tb/yerva_cal_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s yerva_cal_tb -o $@ $^

rtl-tb: $(RTL_BUILD)/yerva_cal_tb.vvp
	$(VVP) -n $<

# LOGIC BENCHES
# Both compile on every run, into the sign-off run's own folder when there is one, so a patched
# copy never runs an image built before the patch.
BENCH_BUILD = $(or $(SIGNOFF_DIR),$(RTL_BUILD))
LOGIC_TABLE ?= tb/model_amplitude.txt
LOGIC_CORNERS := tt,ss_hot,ss_cold,ff_cold
LOGIC_CASES := tests/cases/logic_edges.txt,tests/cases/logic_trip_codes.txt

logic-bench:
	mkdir -p $(BENCH_BUILD)
	$(IVERILOG) -g2012 -s yerva_cal_model_tb -o $(BENCH_BUILD)/yerva_cal_model_tb.vvp \
	  rtl/yerva_cal.sv tb/yerva_cal_model_tb.sv
	$(VVP) -n $(BENCH_BUILD)/yerva_cal_model_tb.vvp +table=$(LOGIC_TABLE) +corners=$(LOGIC_CORNERS) \
	  +cases=$(LOGIC_CASES)

# The gates are the netlist that the whole-circuit run simulates, renamed to sit beside the RTL.
$(RTL_BUILD)/yerva_cal_gates.v: $(RTL_BUILD)/yerva_cal.json
	$(YOSYS) -q -p "read_json $<; rename yerva_cal yerva_cal_gates; write_verilog -noattr $@"

reset-test: $(RTL_BUILD)/yerva_cal_gates.v
	mkdir -p $(BENCH_BUILD)
	$(IVERILOG) -g2012 -s yerva_cal_reset_tb -o $(BENCH_BUILD)/yerva_cal_reset_tb.vvp \
	  rtl/yerva_cal.sv $< tb/yerva_cal_reset_tb.sv
	$(VVP) -n $(BENCH_BUILD)/yerva_cal_reset_tb.vvp

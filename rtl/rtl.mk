IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
RTL_BUILD := build/rtl

.PHONY: rtl rtl-tb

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

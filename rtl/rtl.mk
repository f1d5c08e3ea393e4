IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: rtl rtl-tb

rtl: $(RTL_BUILD)/yerva_cal.vvp

# The ivlng shim takes its ports from the first root module, so the top is named here.
$(RTL_BUILD)/yerva_cal.vvp: rtl/yerva_cal.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s yerva_cal -o $@ $<

$(RTL_BUILD)/yerva_cal_tb.vvp: rtl/yerva_cal.sv tb/yerva_cal_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s yerva_cal_tb -o $@ $^

rtl-tb: $(RTL_BUILD)/yerva_cal_tb.vvp
	$(VVP) -n $<

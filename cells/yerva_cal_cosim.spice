.subckt yerva_cal_cosim CLK RST_N EN BANK2 BANK1 BANK0 L_DECIDE L_TAILON L_D0 L_D1 L_D2 L_D3
+ L_B0 L_B1 L_B2 L_CLKEN CODE3 CODE2 CODE1 CODE0 DONE FAIL VDD VSS
+ vlogic={vdd} vvp="$ROOT/build/rtl/yerva_cal.vvp"
* The bridges are referenced to node 0, so VSS must be the deck's ground, and the logic level is vlogic
* rather than VDD. Pass vvp or replace $ROOT in this text, because ngspice never expands it and treats a
* missing file as a warning only.

* MODELS
* The input threshold is a single level, because a band between in_low and in_high gives X and
* Verilog counts 0 to X as a rising edge. The cosim delay stands for the registers' clock to output.
.model yerva_cal_rtl d_cosim simulation="ivlng" sim_args=[{vvp}] delay=0.3n
.model yerva_cal_in adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=0.1n fall_delay=0.1n
.model yerva_cal_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} input_load=1p
+ t_rise=0.2n t_fall=0.2n

* LOGIC
AIN [CLK RST_N EN BANK2 BANK1 BANK0 L_DECIDE] [dclk drst den dbank2 dbank1 dbank0 ddecide] yerva_cal_in
ACAL [dclk drst den dbank2 dbank1 dbank0 ddecide]
+ [dtailon dcode3 dcode2 dcode1 dcode0 dbankq2 dbankq1 dbankq0 dclken ddone dfail] yerva_cal_rtl

* DRIVER-SIDE OUTPUTS
AOUTL [dtailon dcode0 dcode1 dcode2 dcode3 dbankq0 dbankq1 dbankq2 dclken]
+ [STAILON SD0 SD1 SD2 SD3 SB0 SB1 SB2 SCLKEN] yerva_cal_out
RTAILON STAILON L_TAILON 1k
RD0 SD0 L_D0 1k
RD1 SD1 L_D1 1k
RD2 SD2 L_D2 1k
RD3 SD3 L_D3 1k
RB0 SB0 L_B0 1k
RB1 SB1 L_B1 1k
RB2 SB2 L_B2 1k
RCLKEN SCLKEN L_CLKEN 1k

* PIN OUTPUTS
AOUTP [dcode3 dcode2 dcode1 dcode0 ddone dfail] [SCODE3 SCODE2 SCODE1 SCODE0 SDONE SFAIL] yerva_cal_out
RCODE3 SCODE3 CODE3 1k
RCODE2 SCODE2 CODE2 1k
RCODE1 SCODE1 CODE1 1k
RCODE0 SCODE0 CODE0 1k
RDONE SDONE DONE 1k
RFAIL SFAIL FAIL 1k
.ends yerva_cal_cosim

.subckt yerva_vco VDD VSS TANKP TANKN OUTP OUTN IBIAS REFP REFN CLK RST_N EN BANK2 BANK1 BANK0
+ CODE3 CODE2 CODE1 CODE0 DONE FAIL

* BIAS REFERENCE
* The core mirrors IBIAS from this 32 um, L = 8 um diode, whose area keeps the tail current sigma under 1%.
* The detector mirrors NB, a 4 um, L = 1 um diode fed with a copy of IBIAS, so one 4 um finger of its
* sinks carries 10 uA. They were sized at L = 1 um, where the long diode's threshold is some 40 mV off.
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XCREF IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30      ; holds the core's bias against the tail switches' kicks
XMBN NBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMBP NBP NBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBQ NB NBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBD NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BUFFER BIAS
* The buffer's sinks have a diode of their own, so the kick of their switches at an enable stays off
* the detector's NB.
XMBB NBB NBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       ; as XMBQ
XMBE NBB NBB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; as XMBD

* POWER-DOWN
* BIASON, from the drivers, cuts the detector's and the buffer's sinks and the comparator's preamp.
* The reference, both NB copies and the core's own mirrors stay biased while the IP is disabled. Cut
* at their drains, the core's mirrors release their channel charge onto IBIAS at each enable, which
* then takes some 0.6 us to recover, and the search trips codes too low meanwhile.

* CORE
XCORE TANKP TANKN IBIAS TAILON D0 D1 D2 D3 B0 B1 B2 VDD VSS yerva_core

* AMPLITUDE LOOP
XDET TANKP TANKN REFP REFN DET REP REFPO REFNO NB BIASON VDD VSS yerva_peak_detector
XCMP DET REP REFPO REFNO CLKC BIASON DECIDE VDD VSS yerva_comparator

* OUTPUT
XBUF TANKP TANKN OUTP OUTN NBB BIASON VDD VSS yerva_buffer

* LOGIC AND DRIVERS
XDRV L_TAILON L_D0 L_D1 L_D2 L_D3 L_B0 L_B1 L_B2 L_CLKEN CLK DECIDE EN RST_N
+ TAILON D0 D1 D2 D3 B0 B1 B2 CLKC L_DECIDE BIASON VDD VSS yerva_drivers
XCAL CLK RST_N EN BANK2 BANK1 BANK0 L_DECIDE L_TAILON L_D0 L_D1 L_D2 L_D3 L_B0 L_B1 L_B2 L_CLKEN
+ CODE3 CODE2 CODE1 CODE0 DONE FAIL VDD VSS yerva_cal_logic

* WIRE ESTIMATES
* The core's own tank straps are extracted. What is left a side is about 100 um of 4 um met5 to the
* coil pad (10 fF) and 60 um of 1 um met4 to each of the detector and the buffer (5 fF each), from
* the kit's met5 and met4 capacitance to substrate.
CWTP TANKP VSS 20f
CWTN TANKN VSS 20f

* SUPPLY DECOUPLING
* 40 pF of MIM and 13 pF of gate oxide damp the package inductance well below the carrier.
XDCM1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XDCM2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XDCG VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=8 nf=25 ad=30.16 as=30.16 pd=215.5 ps=215.5
.ends yerva_vco

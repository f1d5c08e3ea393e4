.subckt yerva_vco VDD VSS TANKP TANKN OUTP OUTN IBIAS REFP REFN CLK RST_N EN BANK2 BANK1 BANK0
+ CODE3 CODE2 CODE1 CODE0 DONE FAIL

* BIAS REFERENCE
* Every mirror in the IP copies this 4 um, L = 1 um diode, so one 4 um finger carries IBIAS.
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=0.58 ps=9.74
XCNB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30      ; holds NB against the tail switches' kicks

* CORE
XPAIR TANKP TANKN SP SN IBIAS VDD VSS yerva_colpitts
XTAIL SP SN IBIAS TAILON D0 D1 D2 D3 VDD VSS yerva_tail_dac
XBANK TANKP TANKN B0 B1 B2 VDD VSS yerva_cap_bank

* AMPLITUDE LOOP
XDET TANKP TANKN REFP REFN DET REP REFPO REFNO IBIAS VDD VSS yerva_peak_detector
XCMP DET REP REFPO REFNO CLKC DECIDE VDD VSS yerva_comparator

* OUTPUT
XBUF TANKP TANKN OUTP OUTN IBIAS VDD VSS yerva_buffer

* LOGIC AND DRIVERS
XDRV L_TAILON L_D0 L_D1 L_D2 L_D3 L_B0 L_B1 L_B2 L_CLKEN CLK DECIDE
+ TAILON D0 D1 D2 D3 B0 B1 B2 CLKC L_DECIDE VDD VSS yerva_drivers
XCAL CLK RST_N EN BANK2 BANK1 BANK0 L_DECIDE L_TAILON L_D0 L_D1 L_D2 L_D3 L_B0 L_B1 L_B2 L_CLKEN
+ CODE3 CODE2 CODE1 CODE0 DONE FAIL VDD VSS yerva_cal_logic

* WIRE ESTIMATES
* Tank routing reaches the coil pads, bank, detector and buffer. Replaced by extraction once drawn.
CWTP TANKP VSS 25f
CWTN TANKN VSS 25f
CWSP SP VSS 10f
CWSN SN VSS 10f

* SUPPLY DECOUPLING
* 40 pF of MIM and 13 pF of gate oxide damp the package inductance well below the carrier.
XDCM1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XDCM2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XDCG VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=8 nf=25 ad=29 as=30.16 pd=7.25 ps=23.54
.ends yerva_vco

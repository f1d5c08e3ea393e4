.subckt yerva_cap_bank TANKP TANKN B0 B1 B2 VDD VSS
* Each bit is a MIM pair with an NMOS switch in the middle. The plates' inner nodes are biased through
* res_high_po from the inverted bit, so an on switch has its source at 0 V and an off switch has both
* junctions reverse biased by VBK. One unit is 79 fF per side (about 1.5% of tuning at 2.44 GHz).

* BIT 0, ONE UNIT
XCP0 TANKP A0 sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
XCN0 TANKN C0 sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
XS0 A0 B0 C0 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9   ; on-state Q near 40 at ss_hot, 125 C
XRA0 A0 BB0 VSS sky130_fd_pr__res_high_po w=0.35 l=100   ; about 120 kohm, so the off state's Q stays above 40
XRC0 C0 BB0 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* BIT 1, TWO UNITS
XCP1 TANKP A1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCN1 TANKN C1 sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XS1 A1 B1 C1 VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XRA1 A1 BB1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRC1 C1 BB1 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* BIT 2, FOUR UNITS
XCP2 TANKP A2 sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XCN2 TANKN C2 sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
XS2 A2 B2 C2 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XRA2 A2 BB2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRC2 C2 BB2 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* OFF-STATE BIAS
* The off switch's inner nodes sit at VBK, a threshold below VDD, rather than at VDD. At VDD the
* tank's swing through the plate took the gate-drain voltage of an off switch to 2.17 V at ff_cold.
XMK VDD VDD VBK VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK VBK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=170      ; about 200 kohm, a few uA
XCK VBK VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BIAS INVERTERS
XIP0 BB0 B0 VBK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 BB0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 BB1 B1 VBK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 BB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 BB2 B2 VBK VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 BB2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends yerva_cap_bank

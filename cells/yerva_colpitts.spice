.subckt yerva_colpitts TANKP TANKN SP SN NB VDD VSS

* PAIR
* 800 um in 5 um fingers keeps the pair near weak inversion at 2.4 mA while the drain stays under 0.45 pF.
XM1P TANKP GP SP VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.5 pd=46.4 ps=57
XM1N TANKN GN SN VSS sky130_fd_pr__nfet_01v8 w=800 l=0.15 nf=160 ad=116 as=117.5 pd=46.4 ps=57

* DIVIDER
* C1 is four 0.98 pF plates per side, top plate on the drain so that the bottom-plate stray lands on the source.
XC1P1 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1P2 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1P3 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1P4 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1N1 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1N2 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1N3 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC1N4 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* C2 floats between the sources, so the common mode has no Colpitts loop. Two plates in opposite
* senses keep the bottom-plate stray equal on both sides. The pair's Cgs and the tail drains make up the rest of C2.
XC2A SP SN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XC2B SN SP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* GATE BYPASS
* Floating between the gates for the same reason. 2 x 2.2 pF is six times the pair's Cgs per side.
XCGA GP GN sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCGB GN GP sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XRGP VG GP VSS sky130_fd_pr__res_high_po w=0.69 l=40    ; 20 kohm, high against the gate bypass at 2.44 GHz
XRGN VG GN VSS sky130_fd_pr__res_high_po w=0.69 l=40

* VG REPLICA
* A 10 um copy of the pair at 20 uA has the pair's current density at 1.6 mA, and sits on 0.4 V of
* headroom for the tail sinks.
XMB1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=1.16 ps=9.74
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMB3 VG PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMR VG VG VH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.74
XRH VH VSS VSS sky130_fd_pr__res_high_po w=0.69 l=40
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20      ; VG decoupling
.ends yerva_colpitts

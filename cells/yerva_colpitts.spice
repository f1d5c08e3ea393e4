.subckt yerva_colpitts TANKP TANKN SP SN NB VDD VSS

* PAIR
* L = 0.25 um compresses harder than the minimum length, whose velocity saturation straightens the
* transfer curve, so the margin at the calibrated amplitude is higher at 125 C.
XM1P TANKP GP SP VSS sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=160 ad=116 as=117.4 pd=846.4 ps=857
XM1N TANKN GN SN VSS sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=160 ad=116 as=117.4 pd=846.4 ps=857

* DIVIDER
* C1 is four 0.89 pF plates per side, top plate on the drain so that the bottom-plate stray lands on the source.
* With the layout's 260 fF from tank to source in parallel, C1 is 3.8 pF a side.
XC1P1 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1P2 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1P3 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1P4 TANKP SP sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1N1 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1N2 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1N3 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XC1N4 TANKN SN sky130_fd_pr__cap_mim_m3_1 w=21 l=21
* C2 floats between the sources, so the common mode has no Colpitts loop. Two plates in opposite
* senses keep the bottom-plate stray equal on both sides. The pair's Cgs and the tail drains make up the rest of C2.
XC2A SP SN sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
XC2B SN SP sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2

* GATE BYPASS
* Floating between the gates for the same reason. 2 x 2.2 pF is six times the pair's Cgs per side.
XCGA GP GN sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCGB GN GP sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XRGP VG GP VSS sky130_fd_pr__res_high_po w=0.69 l=40    ; 20 kohm, high against the gate bypass at 2.44 GHz
XRGN VG GN VSS sky130_fd_pr__res_high_po w=0.69 l=40

* VG REPLICA
* A 10 um copy of the pair at 20 uA sets VG, so the pair's sources sit on the diode XMH. XMH's Vgs tracks
* the threshold that the cascoded tail needs below the sources.
XMB1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9      ; 20 uA, twice the IBIAS diode
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMB3 VG PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   ; wide, so it stays saturated with VG 0.15 V below VDD
XMR VG VG VH VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMH VH VH VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XCVG VG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20      ; VG decoupling
.ends yerva_colpitts

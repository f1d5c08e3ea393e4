* core, flat as signoff extracts it
.subckt core TANKP TANKN NB VSS
X0 TANKP xpair_g sp VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1 as=1 pd=6 ps=6
X1 sp xpair_g TANKP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1 as=1 pd=6 ps=6
X2 TANKN xpair_g sn VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1 as=1 pd=6 ps=6
X3 sn xpair_g TANKN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1 as=1 pd=6 ps=6
X4 xpair_g NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1 as=1 pd=6 ps=6
X5 TANKN VSS TANKP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1 as=1 pd=6 ps=6
X6 TANKP VSS TANKN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1 as=1 pd=6 ps=6
C0 TANKP xpair_g 1.2f
.ends core

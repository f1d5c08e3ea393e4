* yerva_core, cut down to one device of each kind on the tank nodes, for the sense copy
.subckt yerva_core TANKP TANKN IBIAS TAILON D0 D1 D2 D3 B0 B1 B2 VDD VSS
XPAIR_XM1P TANKP xpair_gp sp VSS sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=160 ad=116 as=121.8 pd=846.4 ps=888.72
XPAIR_XM1N TANKN xpair_gn sn VSS sky130_fd_pr__nfet_01v8 w=800 l=0.25 nf=160 ad=116 as=121.8 pd=846.4 ps=888.72
X22 TANKP sp sky130_fd_pr__cap_mim_m3_1 l=21 w=21
X34 TANKN sn sky130_fd_pr__cap_mim_m3_1 l=21 w=21
XTAIL_XCP sp xtail_vc xtail_xp VSS sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
X721 TANKP xbank_a2 sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
X813 TANKN xbank_c2 sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
XBANK_XS2 xbank_a2 B2 xbank_c2 VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
Cw1 TANKP VSS 4.4e-14
Cw2 TANKN TANKP 1.8e-15
Cw3 TANKP xpair_gp 3.2e-16
Cw4 TANKP xbank_a2 1.5e-14
.ends yerva_core

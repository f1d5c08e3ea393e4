.subckt yerva_buffer TANKP TANKN OUTP OUTN NB VDD VSS

* FOLLOWERS
xfolp VDD TANKP OUTP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ 50 uA/um keeps the tank load near 14 fF, outer diffusions on VDD
xfoln VDD TANKN OUTN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ 50 uA/um keeps the tank load near 14 fF, outer diffusions on VDD

* SINKS
xsinkp OUTP NB VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=1 nf=100 AD=58 AS=59.16 PD=429 PS=437.6 $ 100 units of 10 uA from NB, 1 mA
xsinkn OUTN NB VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=1 nf=100 AD=58 AS=59.16 PD=429 PS=437.6 $ 100 units of 10 uA from NB, 1 mA

.ends

.subckt yerva_buffer TANKP TANKN OUTP OUTN NB ON VDD VSS

* FOLLOWERS
xfolp VDD TANKP OUTP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ 50 uA/um keeps the tank load near 14 fF, outer diffusions on VDD
xfoln VDD TANKN OUTN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ 50 uA/um keeps the tank load near 14 fF, outer diffusions on VDD

* SINKS
xsinkp SINKP NB VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=1 nf=100 AD=58 AS=59.16 PD=429 PS=437.6 $ 100 units of 10 uA from NB, 1 mA
xsinkn SINKN NB VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=1 nf=100 AD=58 AS=59.16 PD=429 PS=437.6 $ 100 units of 10 uA from NB, 1 mA

* POWER-DOWN
* With ON low the switches cut the sinks at their drains and the pull-ups hold OUTP and OUTN at VDD,
* where the followers carry no current and the mixer sees a defined level.
xswp OUTP ON SINKP VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ about 30 mV at 1 mA, well inside the sink's headroom
xswn OUTN ON SINKN VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 $ as xswp
xupp OUTP ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ minimum width, under 1 fF on the output
xupn OUTN ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 $ as xupp
.ends

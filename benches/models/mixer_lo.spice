.subckt yerva_mixer_lo INP INN BIAS09 VSS

* P SIDE
xgatep1 BIAS09 INP BIAS09 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ mixer LO switch, W=10 L=0.15
xgatep2 BIAS09 INP BIAS09 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ mixer LO switch, W=10 L=0.15
cwirep INP VSS 30f $ wire estimate

* N SIDE
xgaten1 BIAS09 INN BIAS09 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ mixer LO switch, W=10 L=0.15
xgaten2 BIAS09 INN BIAS09 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 $ mixer LO switch, W=10 L=0.15
cwiren INN VSS 30f $ wire estimate

.ends

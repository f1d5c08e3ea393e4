.subckt pair TANKP TANKN SP SN NB VSS
XM1P TANKP G SP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2
XM1N SN G TANKN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2
XMB G NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
.ends pair

.subckt load A B VSS
XS A VSS B VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
.ends load

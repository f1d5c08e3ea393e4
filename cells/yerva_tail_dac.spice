.subckt yerva_tail_dac SP SN NB TAILON D0 D1 D2 D3 VDD VSS
* Sinks mirror a local 100 uA diode (NT) with the density of the 4 um, L = 1 um reference at NB,
* so one 4 um finger carries 10 uA.
* Base is 15 units of 100 uA and the bits are 1, 2, 4 and 8 units, so full scale is twice the base.
* Each series switch is sized with the unit (4 um a unit) and drops under 15 mV at full current.

* LOCAL REFERENCE
* The sinks' gates hold about 20 pF. On the 10 uA diode alone a switching unit's Cgd kick took
* 70 ns to recover, which is the whole dwell at a code, so the calibration tripped on a current
* overshoot. A 100 uA diode recovers ten times faster.
XMRS PR NB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMRP PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=4.06 pd=1.74 ps=10.06
XMRM NT PR VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=2.9 as=4.06 pd=1.74 ps=10.06
XMRD NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XCNT NT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40      ; 3.2 pF against the switching kicks

* SIDE P
XMTPB TPB NT VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=150 ad=87.0 as=88.16 pd=43.5 ps=52.08   ; base, 1.5 mA
XSTPB SP TAILON TPB VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=8.12 as=9.28 pd=4.06 ps=12.64
XMTP0 TP0 NT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48          ; 100 uA
XSTP0 SP D0 TP0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP1 TP1 NT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.38       ; 200 uA
XSTP1 SP D1 TP1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMTP2 TP2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18     ; 400 uA
XSTP2 SP D2 TP2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XMTP3 TP3 NT VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=46.4 as=47.56 pd=23.2 ps=31.78    ; 800 uA
XSTP3 SP D3 TP3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* SIDE N
XMTNB TNB NT VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=1 nf=150 ad=87.0 as=88.16 pd=43.5 ps=52.08
XSTNB SN TAILON TNB VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=15 ad=8.12 as=9.28 pd=4.06 ps=12.64
XMTN0 TN0 NT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XSTN0 SN D0 TN0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN1 TN1 NT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.38
XSTN1 SN D1 TN1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMTN2 TN2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18
XSTN2 SN D2 TN2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XMTN3 TN3 NT VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=46.4 as=47.56 pd=23.2 ps=31.78
XSTN3 SN D3 TN3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
.ends yerva_tail_dac

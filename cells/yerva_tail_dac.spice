.subckt yerva_tail_dac SP SN NB TAILON D0 D1 D2 D3 VDD VSS
* Sinks mirror a local 212 uA diode (NT) at 2.65 uA per um of width, so one 4 um finger carries 10.6 uA.
* Base is 11 units of 106 uA and the bits are 1, 2, 4 and 8 units, so full scale is 2.36 times the base.
* The lowest code must stay under the trip at ff_cold and bank 0, and the unit keeps the amplitude
* step that the margin at ss_hot needs.
* Each series switch is sized with the unit (4 um a unit) and drops under 15 mV at full current.

* LOCAL REFERENCE
* The sinks' gates hold about 20 pF, so a switching unit's Cgd kick must recover well inside the
* 75 ns dwell at a code. The chain is long and wide for matching: the tail current sigma is under 1%.
XMRS PR NB VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=8 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2      ; 100 uA, ten copies of the IBIAS diode
XMRP PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
XMRM NT PR VDD VDD sky130_fd_pr__pfet_01v8 w=170 l=4 nf=20 ad=24.65 as=27.11 pd=175.8 ps=193.4      ; 212 uA
XMRD NT NT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XCNT NT VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40      ; 3.2 pF against the switching kicks

* CASCODE BIAS
* A quarter-density diode puts VCAS near Vt + 2 Vov of the cascodes, so the switches and sinks below
* them keep about one Vov of the cascode across them at full scale, at every corner.
XMCP VC PR VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48      ; 100 uA
XMCD VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCVC VC VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25      ; holds the cascode gates in the common mode

* SIDE P
* The cascode keeps the switches' and sinks' capacitance and the kit's body-resistance loss behind
* them off the source node, where they would take part of C2 and lower the divider ratio.
XCP SP VC XP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMTPB TPB NT VSS VSS sky130_fd_pr__nfet_01v8 w=440 l=1 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.48   ; base, 1.17 mA
XSTPB XP TAILON TPB VSS sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMTP0 TP0 NT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48          ; 106 uA
XSTP0 XP D0 TP0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP1 TP1 NT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38       ; 212 uA
XSTP1 XP D1 TP1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTP2 TP2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2     ; 424 uA
XSTP2 XP D2 TP2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMTP3 TP3 NT VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8    ; 848 uA
XSTP3 XP D3 TP3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* SIDE N
XCN SN VC XN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XMTNB TNB NT VSS VSS sky130_fd_pr__nfet_01v8 w=440 l=1 nf=110 ad=63.8 as=64.96 pd=471.9 ps=480.48
XSTNB XN TAILON TNB VSS sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMTN0 TN0 NT VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XSTN0 XN D0 TN0 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN1 TN1 NT VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XSTN1 XN D1 TN1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTN2 TN2 NT VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=1 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
XSTN2 XN D2 TN2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMTN3 TN3 NT VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=1 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
XSTN3 XN D3 TN3 VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
.ends yerva_tail_dac

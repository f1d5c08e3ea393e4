.subckt yerva_peak_detector TANKP TANKN REFP REFN DET REP REFPO REFNO NB VDD VSS

* TANK COUPLING
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34 mult=1  $ 220 fF, 0.84 of the tank swing reaches the gate
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34 mult=1  $ matched to XCCP
XRBP GP REFN VSS sky130_fd_pr__res_high_po w=0.35 l=25.9 mult=1  $ 25 kohm, fast gate bias recovery after a step and 30 kohm on the tank
XRBN GN REFN VSS sky130_fd_pr__res_high_po w=0.35 l=25.9 mult=1   $ matched to XRBP
CWTP TANKP VSS 3f                                                  $ wire estimate
CWTN TANKN VSS 3f                                                  $ wire estimate

* DETECTOR PAIR
XMDP VDD GP SD SD sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower, wide and short for the least offset at this gate load
XMDN VDD GN SD SD sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower
XCH SD VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1       $ 0.2 pF hold, 10 mV ripple at the source node

* REPLICA AND REFERENCE FOLLOWERS
* Eight unit followers in parallel at 80 uA, so the density is twice that of a detector device.
XMR1 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR2 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR3 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR4 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR5 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR6 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR7 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMR8 VDD REFN SR SR sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP7 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP8 VDD REFP SP SP sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN5 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN6 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN7 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN8 VDD REFN SN SN sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SINKS
XSD SD NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ 10 uA
XSR SR NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=11.48       $ 80 uA
XSP SP NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=11.48       $ 80 uA
XSN SN NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=2.32 ps=11.48       $ 80 uA

* OUTPUT FILTERS
XRFD SD DET VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1     $ 5 kohm
XRFR SR REP VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1
XRFP SP REFPO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1
XRFN SN REFNO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1
XCFD DET VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1    $ 0.5 pF, ripple under 0.2 mV
XCFR REP VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
XCFP REFPO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1
XCFN REFNO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1

.ends

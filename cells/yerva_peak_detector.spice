.subckt yerva_peak_detector TANKP TANKN REFP REFN DET REP REFPO REFNO NB ON VDD VSS

* TANK COUPLING
* The detector gates are AC coupled and biased from REFN, like the replica gate, so DET, REP, REFPO and
* REFNO share one common mode at the trip whatever the supply and corner.
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34 mult=1   $ 220 fF, passes 0.84 of the swing at 40 fF tank load
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=10.34 l=10.34 mult=1   $ matches XCCP
XRBP GP REFN VSS sky130_fd_pr__res_high_po w=0.35 l=25.9 mult=1   $ 25 kohm, 6 ns bias recovery, about 35 kohm seen from the tank
XRBN GN REFN VSS sky130_fd_pr__res_high_po w=0.35 l=25.9 mult=1   $ matches XRBP
CWTP TANKP VSS 3f                                                   $ wire estimate
CWTN TANKN VSS 3f                                                   $ wire estimate

* DETECTOR PAIR
XMDP VDD GP SD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower, wide and short for least offset per fF of gate
XMDN VDD GN SD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower
XCH SD VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1                                     $ 0.2 pF hold, 10 mV of 2 f0 sawtooth

* REPLICA AND REFERENCE FOLLOWERS
* Each follower is eight detector units at 80 uA, twice the density of a detector device at rest. The
* extra Vgs is PTAT and cancels the rectification loss from -40 to 125 C.
XMR1 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR2 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR3 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR4 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR5 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR6 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR7 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR8 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMP1 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP2 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP3 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP4 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP5 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP6 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP7 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP8 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMN1 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN2 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN3 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN4 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN5 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN6 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN7 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN8 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit

* SINKS
* Each sink is cut at its drain while ON is low. NB stays biased, so the sinks' gates never move and
* an enable kicks NB only by the sinks' own channel charge, which XCNB takes within some 20 ns.
XSD DD NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 10 uA, 5 uA a device keeps the detector pair near weak inversion
XSR DR NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32    $ 60 uA, six fingers for matching
XSP DP NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32    $ 60 uA
XSN DN NB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32    $ 60 uA
XWD SD ON DD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ power-down switch, under 1 fF on the hold node
XWR SR ON DR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ as XWD, so the replica sees the same switch
XWP SP ON DP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ as XWD
XWN SN ON DN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ as XWD
* OUTPUT FILTERS
XRFD SD DET VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1           $ 5 kohm, settles within 25 ns with the detector's own 5 kohm
XRFR SR REP VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1           $ matches XRFD
XRFP SP REFPO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1         $ matches XRFD
XRFN SN REFNO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1         $ matches XRFD
XCFD DET VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1           $ 0.5 pF, 2 f0 ripple under 0.2 mV
XCFR REP VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1           $ matches XCFD
XCFP REFPO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1         $ matches XCFD
XCFN REFNO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1         $ matches XCFD

.ends

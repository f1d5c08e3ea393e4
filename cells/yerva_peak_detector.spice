.subckt yerva_peak_detector TANKP TANKN REFP REFN DET REP REFPO REFNO NB ON VDD VSS

* TANK COUPLING
* The detector gates are AC coupled and biased from REFN, like the replica gate, so DET, REP, REFPO and
* REFNO share one common mode at the trip whatever the supply and corner. Each coupling cap is over
* thirty times the gate's own 40 fF, so the MIM corner (plus or minus 11%) moves the swing at the gate
* by about 0.3%.
XCCP TANKP GP sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 mult=1   $ 1.3 pF, passes 0.97 of the swing
XCCN TANKN GN sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 mult=1   $ matches XCCP
XRBP GP REFN VSS sky130_fd_pr__res_high_po w=0.35 l=36.3 mult=1   $ 35 kohm, about 38 kohm seen from the tank at tt, 47 ns bias recovery
XRBN GN REFN VSS sky130_fd_pr__res_high_po w=0.35 l=36.3 mult=1   $ matches XRBP
CWTP TANKP VSS 3f                                                   $ wire estimate
CWTN TANKN VSS 3f                                                   $ wire estimate

* DETECTOR PAIR
XMDP VDD GP SD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower, wide and short for least offset per fF of gate
XMDN VDD GN SD VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ unit follower
XCH SD VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mult=1                                     $ 1 pF hold, 2 mV of 2 f0 sawtooth, which the MIM corner moves by 0.2 mV

* REPLICA AND REFERENCE FOLLOWERS
* Each follower is ten detector units at 60 uA, 1.2 times the density of a detector device at rest.
* The replica's extra Vgs sets the trip near 369 mV at ss_hot, and the trip rises by some 30 mV from
* -40 to 125 C, where the core needs the higher amplitude for its margin. REP and REFNO sit at one
* level, so the comparator's shared-tail preamplifier balances at DET - REP = REFPO - REFNO.
XMR1 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR2 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR3 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR4 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR5 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR6 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR7 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR8 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR9 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMR10 VDD REFN SR VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ replica unit
XMP1 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP2 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP3 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP4 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP5 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP6 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP7 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP8 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP9 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMP10 VDD REFP SP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFP unit
XMN1 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN2 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN3 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN4 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN5 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN6 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN7 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN8 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN9 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit
XMN10 VDD REFN SN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ REFN unit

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
XRFD SD DET VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1           $ 5 kohm, settles within 30 ns with the detector's own 5 kohm
XRFR SR REP VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1           $ matches XRFD
XRFP SP REFPO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1         $ matches XRFD
XRFN SN REFNO VSS sky130_fd_pr__res_high_po w=0.69 l=9.48 mult=1         $ matches XRFD
XCFD DET VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1           $ 0.5 pF, 2 f0 ripple under 0.2 mV
XCFR REP VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1           $ matches XCFD
XCFP REFPO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1         $ matches XCFD
XCFN REFNO VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=1         $ matches XCFD

.ends

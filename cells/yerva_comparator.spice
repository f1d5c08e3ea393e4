.subckt yerva_comparator DET REP REFPO REFNO CLKC ON DECIDE VDD VSS

* CLOCK BUFFER
XBN1 CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ small load on the clock driver
XBP1 CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ twice the NMOS for mobility
XBN2 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ drives the tail and four resets
XBP2 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ twice the NMOS for mobility

* PREAMPLIFIER
* The four inputs share one tail node, so the currents into XP and XQ balance exactly when
* DET - REP = REFPO - REFNO, whatever the device law, and no tail has to match another. The tail is a
* resistor because the block has no bias pin. The static preamplifier also keeps the latch kickback off
* the detector filters, which otherwise rectify it into a shift of several millivolts.
XRT CT CS VSS sky130_fd_pr__res_high_po w=1.41 l=54 mult=1                                             $ 12.5 kohm, about 40 uA at tt
XTS CS ON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ power-down switch, about 150 ohm on, 1% of the tail
XM1 XP DET CT VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6           $ 64 um2 for 0.45 mV offset
XM2 XQ REP CT VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6           $ matches XM1
XM3 XQ REFPO CT VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6         $ matches XM1
XM4 XP REFNO CT VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6         $ matches XM1
XRLP VDD XP VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 mult=1                                         $ 30 kohm, gain near 8 ahead of the latch
XRLQ VDD XQ VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 mult=1                                         $ matches XRLP

* LATCH INPUT
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ fast tail, decision in 0.4 ns at ss
XL1 LP XQ TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ area against the latch offset
XL2 LQ XP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ matches XL1

* LATCH
XM5 OA OB LP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ longer than minimum for matching
XM6 OB OA LQ VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ matches XM5
XM7 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ longer than minimum for matching
XM8 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ matches XM7

* RESET
XR1 LP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ resets within the 12.5 ns low phase
XR2 LQ CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ matches XR1
XR3 OA CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ matches XR1
XR4 OB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ matches XR1

* SR LATCH
XSN1 HI OA NS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum, light load on OA
XSN2 NS1 LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum
XSP1 HI OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum
XSP2 HI LO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum
XSN3 LO OB NS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum, light load on OB
XSN4 NS2 HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum
XSP3 LO OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum
XSP4 LO HI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ minimum

* OUTPUT
XON DECIDE LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives one driver input
XOP DECIDE LO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ twice the NMOS for mobility
XDN DUMMY HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ dummy, balances the latch load
XDP DUMMY HI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ dummy

.ends

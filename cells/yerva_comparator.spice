.subckt yerva_comparator DET REP REFPO REFNO CLKC DECIDE VDD VSS

* CLOCK BUFFER
XBN1 CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ light load on the driver
XBP1 CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ drives tail and resets
XBP2 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PREAMPLIFIER
* The four inputs share one tail node, so the decision is exact for any device law and the pairs need no
* matched tails. The tail is a resistor because the block has no bias pin. The preamplifier draws static
* current, which keeps the latch kickback off the detector filters.
XRT CT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=54 mult=1                                          $ 12.5 kohm, about 40 uA at tt
XM1 XP DET CT CT sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58              $ area for offset
XM2 XQ REP CT CT sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM3 XQ REFPO CT CT sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM4 XP REFNO CT CT sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRLP VDD XP VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 mult=1                                        $ 30 kohm, gain of about 8 over the latch offset
XRLQ VDD XQ VSS sky130_fd_pr__res_high_po w=0.69 l=62.5 mult=1

* LATCH INPUT
XMT TAIL CLKI VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1 LP XQ TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XL2 LQ XP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LATCH
XM5 OA OB LP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OB OA LQ VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
XR1 LP CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 LQ CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 OA CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 OB CLKI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
XSN1 HI OA NS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 NS1 LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 HI OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 HI LO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN3 LO OB NS2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN4 NS2 HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 LO OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP4 LO HI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XON DECIDE LO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP DECIDE LO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN DUMMY HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ balances the latch load
XDP DUMMY HI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends

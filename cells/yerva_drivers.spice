.subckt yerva_drivers L_TAILON L_D0 L_D1 L_D2 L_D3 L_B0 L_B1 L_B2 L_CLKEN CLK DECIDE EN RST_N
+ TAILON D0 D1 D2 D3 B0 B1 B2 CLKC L_DECIDE BIASON VDD VSS

* TAIL ENABLE
XTN1 TAILB L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives the final stage's 56 um of gate
XTP1 TAILB L_TAILON VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58    $ 2.5 times the nfet for equal edges
XTN2 TAILON TAILB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74    $ 0.4 pF of switch gates
XTP2 TAILON TAILB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9    $ matches the nfet's edge

* BIAS ENABLE
* BIASON = L_TAILON | (EN & RST_N). The bias turns on at the EN pin, three clock cycles ahead of the
* tail, so the detector has settled before the first comparison. It stays on while the tail is on,
* so a short low on EN cannot starve a running search.
XEN1 BIASOFF L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ AOI21, light load
XEN2 BIASOFF EN ENM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ series pair, twice the width
XEN3 ENM RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ series pair, twice the width
XEP1 BIASOFF L_TAILON ENP VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ in series with the parallel pair
XEP2 ENP EN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58                $ either pulls up alone
XEP3 ENP RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58             $ either pulls up alone
XEN4 BIASON BIASOFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ drives some 50 um of switch gates
XEP4 BIASON BIASOFF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ 2.5 times the nfet for equal edges
* The switches' gates couple the outputs' and the detector's ripple into BIASON, which then rose
* 9 mV above the supply at ff_cold. The capacitor holds it to VDD at the carrier.
XCBON BIASON VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DAC BITS
* Each bit is ANDed with the tail enable, so no DAC switch conducts while the tail is off.
XDN0A D0B L_D0 D0M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ series pair, twice the inverter's width
XDN0B D0M L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ series pair, twice the inverter's width
XDP0A D0B L_D0 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ either device pulls up alone
XDP0B D0B L_TAILON VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ either device pulls up alone
XDN0 D0 D0B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74          $ as TAILON
XDP0 D0 D0B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9             $ matches the nfet's edge

XDN1A D1B L_D1 D1M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ as bit 0
XDN1B D1M L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ as bit 0
XDP1A D1B L_D1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ as bit 0
XDP1B D1B L_TAILON VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ as bit 0
XDN1 D1 D1B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74           $ as bit 0
XDP1 D1 D1B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9             $ as bit 0

XDN2A D2B L_D2 D2M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ as bit 0
XDN2B D2M L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ as bit 0
XDP2A D2B L_D2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ as bit 0
XDP2B D2B L_TAILON VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ as bit 0
XDN2 D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74           $ as bit 0
XDP2 D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9             $ as bit 0

XDN3A D3B L_D3 D3M VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ as bit 0
XDN3B D3M L_TAILON VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ as bit 0
XDP3A D3B L_D3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ as bit 0
XDP3B D3B L_TAILON VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ as bit 0
XDN3 D3 D3B VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74           $ as bit 0
XDP3 D3 D3B VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9             $ as bit 0

* BANK BITS
XBN0A B0B L_B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives 28 um of gate
XBP0A B0B L_B0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ 2.5 times the nfet for equal edges
XBN0 B0 B0B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16             $ 0.2 pF of switch gates
XBP0 B0 B0B VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74            $ matches the nfet's edge

XBN1A B1B L_B1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as bit 0
XBP1A B1B L_B1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ as bit 0
XBN1 B1 B1B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16             $ as bit 0
XBP1 B1 B1B VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74            $ as bit 0

XBN2A B2B L_B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ as bit 0
XBP2A B2B L_B2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ as bit 0
XBN2 B2 B2B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16             $ as bit 0
XBP2 B2 B2B VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74            $ as bit 0

* COMPARATOR CLOCK GATE
* CLKC = ~CLK & L_CLKEN, so the comparator fires on the falling CLK edge. L_CLKEN moves only while
* CLK is high, when CLKB holds the NAND output high, so CLKC cannot glitch.
XCN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ light load on the clock pin
XCP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58        $ 2.5 times the nfet for equal edges
XCN2A CLKG CLKB CLKM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ series pair, twice the inverter's width
XCN2B CLKM L_CLKEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ series pair, twice the inverter's width
XCP2A CLKG CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ either device pulls up alone
XCP2B CLKG L_CLKEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ either device pulls up alone
XCN3 CLKC CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ 10 um of comparator clock gates
XCP3 CLKC CLKG VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58         $ 2.5 times the nfet for equal edges

* DECISION TO THE LOGIC
XSN1 DECIDEB DECIDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, bridge input only
XSP1 DECIDEB DECIDE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 2.4 times the nfet for equal edges
XSN2 L_DECIDE DECIDEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, bridge input only
XSP2 L_DECIDE DECIDEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 2.4 times the nfet for equal edges

* WIRE ESTIMATES
* Routes from the drivers to the DAC, bank and comparator.
CWTAILON TAILON VSS 20f
CWD0 D0 VSS 20f
CWD1 D1 VSS 20f
CWD2 D2 VSS 20f
CWD3 D3 VSS 20f
CWB0 B0 VSS 20f
CWB1 B1 VSS 20f
CWB2 B2 VSS 20f
CWCLKC CLKC VSS 10f
.ends yerva_drivers

Yerva tail current at mid-scale code, with the bias chain from IBIAS

* SUPPLY AND BIAS
* The reference diode is the top level's, so its mismatch is counted.
VDD vdd 0 {vdd}
IIB vdd ibias 10u
XMREF ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* CONTROL
VTON tailon 0 {vdd}
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 {vdd}

* SOURCE NODES
* Held at the pair's source level at the calibrated codes.
VSP sp 0 0.65
VSN sn 0 0.65

XTAIL sp sn ibias tailon d0 d1 d2 d3 vdd 0 yerva_tail_dac

.control
op
let itail = -(vsp#branch + vsn#branch) / 2 * 1e3
let imbalance = (vsp#branch - vsn#branch) / (vsp#branch + vsn#branch) * 100
echo "itail_ma = $&itail"
echo "side_imbalance_pct = $&imbalance"
.endc

.end

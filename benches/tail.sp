Yerva tail current at every code, with the bias chain from IBIAS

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

* EVERY CODE
* Each code's step is taken in units of the mean step, and the smallest is printed.
let supply = @VDD[dc]
set supply = "$&supply"
set previous = 0
set smallest = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = ($code % 2) * $supply
  let level1 = (floor($code / 2) % 2) * $supply
  let level2 = (floor($code / 4) % 2) * $supply
  let level3 = (floor($code / 8) % 2) * $supply
  alter VD0 dc = $&level0
  alter VD1 dc = $&level1
  alter VD2 dc = $&level2
  alter VD3 dc = $&level3
  op
  let side = -(vsp#branch + vsn#branch) / 2 * 1e3
  echo "itail_ma_code$code = $&side"
  let step = side - $previous
  let smallest = $smallest
  if $code > 0
    if step < smallest
      let smallest = step
    end
  else
    set first = "$&side"
  end
  set smallest = "$&smallest"
  set previous = "$&side"
end
let unit = ($previous - $first) / 15
let smallest_step = $smallest / unit
echo "dac_step_min_units = $&smallest_step"
.endc

.end

Yerva amplitude detector and comparator trip bench

.param amp=0.370 amp_step=0 dref=0.1050
.param fosc=2.44g t_step=100n

* SUPPLY AND BIAS
* The zero-volt sources only split the supply current between the two blocks.
VDD vdd 0 {vdd}
VIDET vdd vdd_det 0
VICMP vdd vdd_cmp 0
IBIAS vdd nb 10u
XBIAS nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE
VREFN refn_src 0 {vdd-0.15}
VREFP refp_src 0 {vdd-0.15+dref}
RREFN refn_src refn 1k
RREFP refp_src refp 1k

* TANK DRIVE
* The second source of each side adds amp_step at t_step, a whole number of carrier periods, so the
* phase is kept.
VTP1 tp1 0 dc 0 ac 1 sin(0 {amp/2} {fosc})
VTP2 tp_src tp1 dc {vdd} sin({vdd} {amp_step/2} {fosc} {t_step})
VTN1 tn1 0 dc 0 ac 1 180 sin(0 {-amp/2} {fosc})
VTN2 tn_src tn1 dc {vdd} sin({vdd} {-amp_step/2} {fosc} {t_step})
RTP tp_src tankp 100
RTN tn_src tankn 100

* CLOCK
* A 40 MHz pulse with 100 ps edges drives a minimum inverter, which stands for the clock driver.
VCLK clk_src 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
RCLK clk_src clk_in 200
XCKN clkc clk_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKP clkc clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DEVICES UNDER TEST
XDET tankp tankn refp refn det rep refpo refno nb vdd_det vdd_det 0 yerva_peak_detector
XCMP det rep refpo refno clkc vdd_cmp decide vdd_cmp 0 yerva_comparator

* DECIDE LOAD
XLN decide_b decide 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP decide_b decide vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.save v(tp_src) v(tankp) v(tankn) v(det) v(rep) v(refpo) v(refno) v(clkc) v(decide) v(xcmp.oa)
.save i(VIDET) i(VICMP)

.control
let vsupply = @VDD[dc]
let low = 0.25
let high = 0.50
let ratio = 1
let count = 0

* TANK LOAD
* Differential drive at the carrier, linearised at zero amplitude.
ac lin 1 2.44g 2.44g
let admittance = (v(tp_src) - v(tankp)) / 100 / v(tankp)
let load_c = imag(admittance) / (2 * pi * 2.44e9) * 1e15
let load_r = 1 / real(admittance) / 1000
echo "tank_load_ff = $&load_c"
echo "tank_load_kohm = $&load_r"
destroy all

* BISECTION
* One decision a run, at the fourth clock edge (87.5 ns), once the filters have settled.
while count < 8
  let middle = (low + high) / 2
  alterparam amp = $&middle
  reset
  tran 10p 95n 0 10p
  meas tran decision find v(decide) at=94n
  let tank = v(tankp) - v(tankn)
  meas tran tank_peak max tank from=85n to=94n
  let ratio = tank_peak / middle
  if decision > vsupply / 2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let trip = (low + high) / 2 * ratio * 1000
echo "trip_mv = $&trip"

* STEP RESPONSE
* The amplitude steps from 0.95 to 1.03 times the trip at 100 ns. Settling is taken at the first crossing
* of 95% of the step because each clock edge kicks DET - REP by a few tenths of a millivolt.
let before = (low + high) / 2 * 0.95
let after = (low + high) / 2 * 0.08
alterparam amp = $&before
alterparam amp_step = $&after
reset
tran 10p 200n 0 10p
let difference = v(det) - v(rep)
meas tran final avg difference from=190n to=200n
meas tran start avg difference from=90n to=100n
let band = start + (final - start) * 0.95
meas tran settle when difference = $&band rise=1 from=100n
let settle = (settle - 100n) * 1e9
echo "settle_ns = $&settle"

* RIPPLE
* One period of 2 f0 just before a clock edge, so the slope left by the previous edge adds little.
meas tran ripple pp v(det) from=187.0148n to=187.2197n
let ripple = ripple * 1000
echo "det_ripple_mv = $&ripple"

* DECISION TIME
* Clock edge at 187.5 ns to the latch output, with the input about 3% over the trip.
let half = vsupply / 2
meas tran decide_time trig v(clkc) val=$&half rise=1 td=187n targ v(xcmp.oa) val=$&half fall=1 td=187n
let decide = decide_time * 1e9
echo "decide_ns = $&decide"

* SUPPLY CURRENT
meas tran detector_current avg i(VIDET) from=100n to=200n
meas tran comparator_current avg i(VICMP) from=100n to=200n
let detector_current = detector_current * 1e6
let comparator_current = comparator_current * 1e6
echo "idd_detector_ua = $&detector_current"
echo "idd_comparator_ua = $&comparator_current"
.endc

.end

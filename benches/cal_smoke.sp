yerva calibration logic and drivers smoke test

.include $ROOT/build/rtl/yerva_cal_logic.spice

* SUPPLY
VSUP vdd 0 {vdd}

* CLOCK AND CONTROL
VCLK clk_s 0 PULSE(0 {vdd} 12.5n 200p 200p 12.3n 25n)
RCLK clk_s clk 50
VRST rst_s 0 PWL(0 0 20n 0 20.5n {vdd})
RRST rst_s rst_n 1k
VEN en_s 0 PWL(0 0 100n 0 100.5n {vdd} 800n {vdd} 800.5n 0)
REN en_s en 1k

* BANK
* Code 5 at the enable, then code 2 after DONE, which must not reach the bank.
VBK2 bank2_s 0 PWL(0 {vdd} 750n {vdd} 750.5n 0)
RBK2 bank2_s bank2 1k
VBK1 bank1_s 0 PWL(0 0 750n 0 750.5n {vdd})
RBK1 bank1_s bank1 1k
VBK0 bank0_s 0 PWL(0 {vdd} 750n {vdd} 750.5n 0)
RBK0 bank0_s bank0 1k

* COMPARATOR STAND-IN
* DECIDE rises at 650 ns, in the middle of the dwell at code 6, so the logic must stop at code 7.
VTRIP trip_s 0 PWL(0 {vdd} 650n {vdd} 650.5n 0)
RTRIP trip_s trip 1k
XTN decide trip 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP decide trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOGIC AND DRIVERS
XCAL clk rst_n en bank2 bank1 bank0 l_decide l_tailon l_d0 l_d1 l_d2 l_d3 l_b0 l_b1 l_b2 l_clken
+ code3 code2 code1 code0 done fail vdd 0 yerva_cal_logic
XDRV l_tailon l_d0 l_d1 l_d2 l_d3 l_b0 l_b1 l_b2 l_clken clk decide en rst_n
+ tailon d0 d1 d2 d3 b0 b1 b2 clkc l_decide biason vdd 0 yerva_drivers

* LOADS
* Switch gates of the tail DAC (200 um), the bank (100 um) and the comparator clock (10 um).
XLT 0 tailon 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=222.5 ps=227.04
XLD0 0 d0 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=222.5 ps=227.04
XLD1 0 d1 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=222.5 ps=227.04
XLD2 0 d2 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=222.5 ps=227.04
XLD3 0 d3 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=222.5 ps=227.04
XLB0 0 b0 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=14.5 as=15.66 pd=111.54 ps=126.26
XLB1 0 b1 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=14.5 as=15.66 pd=111.54 ps=126.26
XLB2 0 b2 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=14.5 as=15.66 pd=111.54 ps=126.26
XLCN 0 clkc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCP vdd clkc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.save v(vdd) v(code3) v(code2) v(code1) v(code0) v(done) v(fail) v(tailon) v(d0) v(d1) v(d2) v(d3)
+ v(b0) v(b1) v(b2) v(clkc)

.control
tran 0.5n 950n

* STATUS AFTER DONE
meas tran vsup find v(vdd) at=50n
let half = 0.5 * vsup
let low = 0.1 * vsup
let high = 0.9 * vsup
meas tran bit3 find v(code3) at=780n
meas tran bit2 find v(code2) at=780n
meas tran bit1 find v(code1) at=780n
meas tran bit0 find v(code0) at=780n
meas tran done_v find v(done) at=780n
meas tran fail_v find v(fail) at=780n
meas tran bank2_v find v(b2) at=780n
meas tran bank1_v find v(b1) at=780n
meas tran bank0_v find v(b0) at=780n
let cal_code = 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let done_flag = done_v gt half
let fail_flag = fail_v gt half
let bank_out = 4 * (bank2_v gt half) + 2 * (bank1_v gt half) + (bank0_v gt half)

* IDLE AFTER EN FALLS
meas tran tail_idle find v(tailon) at=940n
meas tran d0_idle find v(d0) at=940n
meas tran d1_idle find v(d1) at=940n
meas tran d2_idle find v(d2) at=940n
meas tran d3_idle find v(d3) at=940n
let idle_high = (tail_idle gt half) + (d0_idle gt half) + (d1_idle gt half) + (d2_idle gt half) + (d3_idle gt half)

* COMPARATOR CLOCK
meas tran clkc_first when v(clkc)=$&half rise=1
meas tran clkc_last when v(clkc)=$&half rise=last
meas tran done_time when v(done)=$&half rise=1
let clkc_pulses = 1 + (clkc_last - clkc_first) / 25n
let clkc_after_done = clkc_last gt done_time

* SLEW, 10 TO 90 PERCENT
meas tran tail_rise trig v(tailon) val=$&low rise=1 targ v(tailon) val=$&high rise=1
meas tran tail_fall trig v(tailon) val=$&high fall=1 targ v(tailon) val=$&low fall=1
meas tran d0_rise trig v(d0) val=$&low rise=1 targ v(d0) val=$&high rise=1
meas tran d0_fall trig v(d0) val=$&high fall=1 targ v(d0) val=$&low fall=1
meas tran b0_rise trig v(b0) val=$&low rise=1 targ v(b0) val=$&high rise=1
meas tran clkc_rise trig v(clkc) val=$&low rise=1 targ v(clkc) val=$&high rise=1
meas tran clkc_fall trig v(clkc) val=$&high fall=1 targ v(clkc) val=$&low fall=1
compose slews values $&tail_rise $&tail_fall $&d0_rise $&d0_fall $&b0_rise $&clkc_rise $&clkc_fall
let slew_max_ps = 1e12 * vecmax(slews)

echo "cal_code = $&cal_code"
echo "done = $&done_flag"
echo "fail = $&fail_flag"
echo "bank_out = $&bank_out"
echo "idle_high = $&idle_high"
echo "clkc_pulses = $&clkc_pulses"
echo "clkc_after_done = $&clkc_after_done"
echo "slew_max_ps = $&slew_max_ps"
.endc
.end

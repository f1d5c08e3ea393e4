Yerva output buffer driving the mixer LO model

.include $ROOT/benches/models/mixer_lo.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias 0 nb 10u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

* TANK DRIVE
* The 245 ohm resistors are the tank's parallel loss per side at resonance.
vdrvp drvp 0 dc {vdd} ac 1 sin({vdd} 0.2 2.44g 0 0 0)
vdrvn drvn 0 dc {vdd} ac 1 180 sin({vdd} 0.2 2.44g 0 0 180)
rsrcp drvp tankp 245
rsrcn drvn tankn 245

* BUFFER AND LOAD
xbuf tankp tankn outp outn nb vdd vdd 0 yerva_buffer
vbias09 bias09src 0 0.9
rbias09 bias09src bias09 1k
xmixer outp outn bias09 0 yerva_mixer_lo

.control
save v(tankp) v(tankn) v(outp) v(outn) v(drvp) v(drvn) i(vdd)

* INPUT LOAD
ac lin 1 2.44g 2.44g
let omega = 2 * pi * 2.44e9
let yp = (v(drvp) - v(tankp)) / 245 / v(tankp)
let yn = (v(drvn) - v(tankn)) / 245 / v(tankn)
let cin_ff = 1e15 * (imag(yp) + imag(yn)) / 2 / omega
let rin_kohm = 1e-3 * 2 / (real(yp) + real(yn))
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* LARGE-SIGNAL GAIN AND CURRENT
* The window is ten carrier periods, so the average current is taken over whole cycles.
tran 1p 10.2n
let vin = v(tankp) - v(tankn)
let vout = v(outp) - v(outn)
meas tran vin_pp pp vin from=6n to=10.0984n
meas tran vout_pp pp vout from=6n to=10.0984n
meas tran supply_a avg i(vdd) from=6n to=10.0984n
meas tran out_dc_v avg v(outp) from=6n to=10.0984n
meas tran out_low_v min v(outp) from=6n to=10.0984n
let gain = vout_pp / vin_pp
let idd_ma = -1e3 * supply_a
echo "gain = $&gain"
echo "idd_ma = $&idd_ma"
.endc

.end

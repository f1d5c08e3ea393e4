Yerva capacitor bank, differential capacitance and Q at every code

.param fc=2.44g

* SUPPLY
VDD vdd 0 {vdd}

* CODE
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0

* TANK DRIVE
* Antiphase around VDD, as the coil's centre tap holds the tank.
VTP tankp 0 DC {vdd} AC 0.5
VTN tankn 0 DC {vdd} AC 0.5 180

XBANK tankp tankn b0 b1 b2 vdd 0 yerva_cap_bank

.control
let vsupply = @VDD[dc]
let omega = 2 * pi * 2.44e9
let code = 0
let qmin = 1e9
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let level0 = bit0 * vsupply
  let level1 = bit1 * vsupply
  let level2 = bit2 * vsupply
  alter VB0 dc = $&level0
  alter VB1 dc = $&level1
  alter VB2 dc = $&level2
  ac lin 1 2.44g 2.44g
  * Differential port: V = Vp - Vn = 1, I = (Ip - In) / 2 into the bank.
  let current = (-vtp#branch + vtn#branch) / 2
  let cdiff = imag(current) / omega * 1e15
  let q = imag(current) / real(current)
  echo "cdiff_ff_code$&code = $&cdiff"
  echo "q_code$&code = $&q"
  if q < qmin
    let qmin = q
  end
  destroy all
  let code = code + 1
end
echo "q_min = $&qmin"
op
let vbk = v(xbank.vbk)
echo "vbk_v = $&vbk"
.endc

.end

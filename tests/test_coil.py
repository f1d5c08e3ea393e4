import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def coil_impedance(tmp_path, frequency):
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""* coil Q
.include {ROOT}/benches/models/coil.spice
VCT ct 0 0
XL p n ct 0 yerva_coil
IIN n p DC 0 AC 1
.control
ac lin 3 {frequency} {frequency * 1.001}
let z = v(p) - v(n)
let zr = real(z)
let zi = imag(z)
let first_r = zr[0]
let first_i = zi[0]
echo "zr = $&first_r"
echo "zi = $&first_i"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("zr", "zi"):
            values[name.strip()] = float(value)
    return values["zr"], values["zi"]


def test_q_is_eight_at_carrier(tmp_path):
    resistance, reactance = coil_impedance(tmp_path, 2.44e9)
    assert reactance / resistance == pytest.approx(8.0, rel=0.02)


def test_inductance_is_four_nanohenry(tmp_path):
    resistance, reactance = coil_impedance(tmp_path, 100e6)
    assert reactance / (2 * 3.141592653589793 * 100e6) == pytest.approx(4e-9, rel=0.02)

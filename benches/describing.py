#!/usr/bin/env python3

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np

from yerva import fixture, loop, measure

BANK = 4
SEARCH = "lin 201 2.0g 3.0g"      # resonance search of the loaded tank, 5 MHz a point
SEARCH_CODE = 8
CODES = (0, 2, 4, 6, 8, 10, 12, 15)
AMPLITUDES_MV = (100, 200, 300, 340, 400, 460, 550, 700, 900)   # differential peak
SETTLE_PERIODS = 15                                   # 6.1 ns
MEASURE_PERIODS = 4
STEPS_PER_PERIOD = 200
HOLD_RELEASE = 4e-9
HOLD = {"nb": 10, "xpair.vg": 100, "xpair.gp": 200, "xpair.gn": 200}   # node: series ohms
START_MARGIN = 1.5
CALIBRATED_MV = 340
MIDDLE_MV = 400         # the middle of the amplitude row, where the calibration aims
VECTORS = ["vpos", "vneg", "ipos", "ineg"]
# The sense sources carry the pair's current in on their positive branch, the drives out of it.
PORTS = {"pair": ("tankp", "tankn", "vsenp", "vsenn", 1.0)}


# DECK

def body(vdd, carrier):
    bank = "\n".join(f"VB{k} sb{k} 0 {vdd if (BANK >> k) & 1 else 0}\nRB{k} sb{k} b{k} 200"
                     for k in range(3))
    bits = "\n".join(f"VD{k} sd{k} 0 0\nRD{k} sd{k} d{k} 200" for k in range(4))
    hold = "\n".join(f"SH{k} {node} rh{k} hold 0 hold\nRH{k} rh{k} ch{k} {ohms}\nCH{k} ch{k} 0 1u"
                     for k, (node, ohms) in enumerate(HOLD.items()))
    return f"""
.include {fixture.ROOT}/benches/models/coil.spice

* reltol is tightened because the real part of the tank current is about a tenth of the reactive
* part, and at the default the margin moves by up to 1% at large swing.
.options reltol=1e-5

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IIB vdd nb 10u
XMREF nb nb 0 0 sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XCNB nb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30    ; NB decoupling of the top level

* CORE
* The pair's tank current is sensed apart from the bank's.
VSENP tankp pairp 0
VSENN tankn pairn 0
XPAIR pairp pairn sp sn nb vdd 0 yerva_colpitts
XTAIL sp sn nb tailon d0 d1 d2 d3 vdd 0 yerva_tail_dac
XBANK tankp tankn b0 b1 b2 vdd 0 yerva_cap_bank
CWSP sp 0 10f    ; wire estimate
CWSN sn 0 10f    ; wire estimate

* CONTROL LEVELS
VTAILON stailon 0 {vdd}
RTAILON stailon tailon 200
{bits}
{bank}

* TANK DRIVE
* Antiphase sines around VDD. The .ac stimulus is a unit differential voltage.
VTP tankp 0 DC {vdd} AC 0.5 SIN({vdd} 0 {carrier:g} 0 0 0)
VTN tankn 0 DC {vdd} AC 0.5 180 SIN({vdd} 0 {carrier:g} 0 0 0)

* SETTLING HOLD
* NB, VG and the pair's gates sit behind tens of kilohms and need about 300 ns to settle once the
* drive starts. Each is held at its operating point by a 1 uF capacitor through a switch until
* {HOLD_RELEASE * 1e9:g} ns, so only fast nodes are left to settle before the Fourier window. The series
* resistors let the gates keep their own ripple, so nothing steps at the release. The hold is off in .ac.
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12
VHOLD hold 0 DC 0 PWL(0 1 {HOLD_RELEASE:g} 1 {HOLD_RELEASE + 20e-12:g} 0)
{hold}
"""


def code_levels(code, vdd):
    return [f"alter vd{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(4)]


def drive(amplitude, vdd, carrier):
    half = amplitude / 2.0
    return [f"alter @vtp[sin] = [ {vdd} {half:g} {carrier:g} 0 0 0 ]",
            f"alter @vtn[sin] = [ {vdd} {-half:g} {carrier:g} 0 0 0 ]"]


def probe(port, name):
    plus, minus, source_plus, source_minus, _ = PORTS[port]
    return [f"let vpos = v({plus})", f"let vneg = v({minus})",
            f"let ipos = {source_plus}#branch", f"let ineg = {source_minus}#branch",
            f"wrdata {name}.txt {' '.join(VECTORS)}", "destroy all"]


def control(vdd, carrier):
    period = 1.0 / carrier
    step = period / STEPS_PER_PERIOD
    start = SETTLE_PERIODS * period - 2 * step    # the first stored point can land up to a step late
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    # read_wrdata wants two rows, and ngspice 45 gives a single point for lin 2, so the sweep has three
    sweep = f"ac lin 3 {carrier:.9g} {carrier * 1.0002:.9g}"
    lines = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save tankp tankn vsenp#branch vsenn#branch " + " ".join(HOLD),
        "",
        "op",
    ]
    for k, node in enumerate(HOLD):
        lines += [f"let held{k} = v({node})", f'echo "held {node} $&held{k}"']
    lines += ["destroy all"]
    for code in CODES:
        lines += ["", *code_levels(code, vdd), sweep, *probe("pair", f"code{code}_ac")]
        for amplitude in AMPLITUDES_MV:
            lines += [*drive(amplitude * 1e-3, vdd, carrier),
                      f"tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}",
                      *probe("pair", f"code{code}_a{amplitude}")]
    return "\n".join(lines)


# EXTRACTION

def differential(v_plus, v_minus, i_plus, i_minus, sense=1.0):
    """Differential voltage and port current into the pair.

    sense is +1 where the branch current flows into the pair and -1 where it flows out. The port
    current (Ip - In) / 2 pairs with Vp - Vn so that their product is the differential power.
    """
    return v_plus - v_minus, sense * (i_plus - i_minus) / 2.0


def ac_admittance(path, carrier):
    freq, vectors = measure.read_wrdata(path, VECTORS)
    if abs(freq[0] / carrier - 1) > 1e-6:
        raise ValueError(f"{path}: first point is at {freq[0]:.6g} Hz, not the carrier")
    voltage, current = differential(*(vectors[name][0] for name in VECTORS), PORTS["pair"][4])
    return current / voltage


def fundamental(t, x, t0, t1, carrier):
    """Fourier coefficient at the carrier over [t0, t1], linear between samples."""
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(grid, t, x)
    return 2.0 / (t1 - t0) * np.trapezoid(values * np.exp(-2j * np.pi * carrier * grid), grid)


def tran_admittance(path, carrier):
    period = 1.0 / carrier
    t, vectors = measure.read_wrdata(path, VECTORS)
    t0 = SETTLE_PERIODS * period
    t1 = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    measure.require_span(t, t1, 0.01 * period)
    if t[0] > t0 + 0.01 * period:
        raise ValueError(f"{path}: record starts at {t[0]:.6g} s, after {t0:.6g} s")
    voltage, current = differential(*(vectors[name] for name in VECTORS), PORTS["pair"][4])
    return (fundamental(t, current, t0, t1, carrier)
            / fundamental(t, voltage, t0, t1, carrier))


def loaded_tank(env, vdd):
    """Carrier of the loaded tank at bank 4, and the coil's and the loads' conductance there.

    The whole IP with static logic is swept in .ac. The loads are everything on the tank nodes
    but the pair: bank, detector, buffer with its mixer load, and wiring.
    """
    text = loop.static_deck(env, vdd, [(SEARCH_CODE, BANK, [(SEARCH, "carrier")], None)])
    fixture.run(env["dir"], "carrier", text)
    tank = loop.matrices(env["dir"], "carrier")
    carrier, _ = loop.resonance(tank)
    # loop.mode takes the normalised differential vector, which gives twice the admittance of the
    # differential port (Ip - In) / 2 against Vp - Vn that the drives here measure.
    coil = loop.mode(np.linalg.inv(tank.impedance_coil), loop.DIFFERENTIAL).real / 2
    loads = loop.mode(tank.admittance_ip - tank.admittance_core, loop.DIFFERENTIAL).real / 2
    return carrier, float(np.interp(carrier, tank.freq, coil)), float(np.interp(carrier, tank.freq, loads))


def check_hold(log, vdd):
    """The held nodes must be the core's own, so the gates sit at VG and nothing floats."""
    held = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "held" and fields[1] in HOLD:
            held[fields[1]] = float(fields[2])
    if set(held) != set(HOLD):
        raise fixture.SimulationError(f"held nodes missing from the log: {sorted(set(HOLD) - set(held))}")
    for node, level in held.items():
        if not 0.2 < level < vdd:
            raise fixture.SimulationError(f"held node {node} is at {level:.4g} V at the operating point")
    for gate in ("xpair.gp", "xpair.gn"):
        if abs(held[gate] - held["xpair.vg"]) > 1e-3:
            raise fixture.SimulationError(f"{gate} is not at VG at the operating point")


# FIGURES

def steady_amplitude(amplitudes, margins):
    """Amplitude where the margin falls through 1, from the small-signal end (0 if it never starts)."""
    if margins[0] <= 1.0:
        return 0.0
    for k in range(1, len(margins)):
        if margins[k] < 1.0:
            low, high = margins[k - 1], margins[k]
            return amplitudes[k - 1] + (low - 1.0) / (low - high) * (amplitudes[k] - amplitudes[k - 1])
    raise fixture.SimulationError(f"the margin is still {margins[-1]:.3f} at {amplitudes[-1]} mV, "
                                  "above the sweep")


def amplitude_at_margin(small_signal, steady, target):
    """Steady amplitude, interpolated between codes, where the small-signal margin reaches target."""
    for k, margin in enumerate(small_signal):
        if margin < target:
            continue
        if k == 0:
            # The amplitude at the target then lies at or below the lowest code's, which bounds it.
            print(f"the lowest code already has a margin of {margin:.3f}; its amplitude bounds the figure",
                  file=sys.stderr)
            return steady[0]
        fraction = (target - small_signal[k - 1]) / (margin - small_signal[k - 1])
        return steady[k - 1] + fraction * (steady[k] - steady[k - 1])
    raise fixture.SimulationError(f"no code reaches a margin of {target}")


def margin_at_amplitude(small_signal, steady, target):
    """Small-signal margin, interpolated between codes, at a steady amplitude of target mV."""
    for k, amplitude in enumerate(steady):
        if amplitude < target:
            continue
        if k == 0:
            # Every code then swings more than the target, so the calibration lands at a code whose
            # margin is at least the lowest code's.
            print(f"the lowest code already swings {amplitude:.0f} mV; its margin bounds the rest",
                  file=sys.stderr)
            return small_signal[0]
        fraction = (target - steady[k - 1]) / (amplitude - steady[k - 1])
        return small_signal[k - 1] + fraction * (small_signal[k] - small_signal[k - 1])
    raise fixture.SimulationError(f"no code reaches {target} mV")


def main():
    env = fixture.corner()
    vdd = env["vdd"]
    folder = env["dir"]

    carrier, coil, loads = loaded_tank(env, vdd)
    if not (coil > 0 and loads >= 0):
        raise fixture.SimulationError(f"loss conductances coil {coil:.4g} S and loads {loads:.4g} S")
    loss = coil + loads
    print(f"carrier_ghz = {carrier / 1e9:.4f}")
    print(f"coil_r_diff_ohm = {1.0 / coil:.2f}")
    print(f"loads_to_coil = {loads / coil:.4f}")

    log = fixture.run(folder, "describing", fixture.deck("yerva core describing function",
                                                         body(vdd, carrier), control(vdd, carrier), vdd))
    check_hold(log, vdd)

    amplitudes = (0,) + AMPLITUDES_MV
    rows = []
    small_signal = []
    steady = []
    for code in CODES:
        admittances = [ac_admittance(folder / f"code{code}_ac.txt", carrier)]
        admittances += [tran_admittance(folder / f"code{code}_a{amplitude}.txt", carrier)
                        for amplitude in AMPLITUDES_MV]
        margins = [-admittance.real / loss for admittance in admittances]
        if not np.all(np.isfinite(margins)):
            raise fixture.SimulationError(f"code {code}: margin is not finite")
        for amplitude, margin in zip(amplitudes, margins):
            print(f"margin{amplitude}_code{code} = {margin:.4f}")
            rows.append((code, amplitude, margin))
        small_signal.append(margins[0])
        steady.append(steady_amplitude(amplitudes, margins))
        print(f"steady_mv_code{code} = {steady[-1]:.1f}")

    with open(folder / "describing.csv", "w") as table:
        table.write("code,amplitude_mv,margin\n")
        for code, amplitude, margin in rows:
            table.write(f"{code},{amplitude},{margin:.6f}\n")

    print(f"margin_at_400_interp = {margin_at_amplitude(small_signal, steady, MIDDLE_MV):.4f}")
    print(f"margin_at_340_interp = {margin_at_amplitude(small_signal, steady, CALIBRATED_MV):.4f}")
    print(f"amp_at_margin15_mv = {amplitude_at_margin(small_signal, steady, START_MARGIN):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, ValueError) as error:
        print(f"describing bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np

import describing
from yerva import fixture, model, whole_circuit

BANK = 4
OFFSET = 1e6                     # phase-noise offset
COIL = fixture.ROOT / "benches" / "models" / "coil.spice"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# BLOCK PARAMETERS

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def coil_half(path=COIL):
    """Ls, Rs, Cp and Rp of the coil's P half, from the bench's coil netlist."""
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split(";")[0].split()
        if len(fields) >= 4 and fields[0] in ("LP", "RSP", "CPP", "RPP"):
            values[fields[0]] = spice_number(fields[3])
    missing = {"LP", "RSP", "CPP", "RPP"} - set(values)
    if missing:
        raise ValueError(f"{path}: no {sorted(missing)}")
    return model.coil(values["LP"], values["RSP"], values["CPP"], values["RPP"])


def block(env, name):
    """Runs a block bench's deck at this corner and returns its log."""
    text = fixture.block_deck(env, fixture.ROOT / "benches" / f"{name}.sp")
    return fixture.run(env["dir"], name, text)


def bank_parameters(env):
    log = block(env, "bank")
    capacitance = [fixture.printed(log, f"cdiff_ff_code{code}") * 1e-15 for code in range(model.BANK_CODES)]
    quality = [fixture.printed(log, f"q_code{code}") for code in range(model.BANK_CODES)]
    return capacitance, quality


def tail_currents(env):
    log = block(env, "tail")
    return [fixture.printed(log, f"itail_ma_code{code}") * 1e-3 for code in range(model.CODES)]


def trip_level(env):
    return fixture.printed(block(env, "trip"), "trip_mv") * 1e-3


def describing_function(env, carrier):
    """The core's admittance at the carrier against amplitude, at the describing bench's codes."""
    vdd = env["vdd"]
    folder = env["dir"]
    log = fixture.run(folder, "describing", fixture.deck(
        "yerva core describing function", describing.body(vdd, carrier),
        describing.control(vdd, carrier), vdd))
    describing.check_hold(log, vdd)
    table = []
    for code in describing.CODES:
        row = [describing.ac_admittance(folder / f"code{code}_ac.txt", carrier)]
        row += [describing.tran_admittance(folder / f"code{code}_a{amplitude}.txt", carrier)
                for amplitude in describing.AMPLITUDES_MV]
        table.append(row)
    amplitudes = [0.0] + [amplitude * 1e-3 for amplitude in describing.AMPLITUDES_MV]
    return describing.CODES, amplitudes, table


# NOISE

def noise_deck(env, code, carrier):
    """.noise of the core at a code, the tank nodes held at VDD and their currents read as voltages."""
    vdd = env["vdd"]
    levels = "\n".join(describing.code_levels(code, vdd))
    control = f"""
option sparse
{levels}
op
noise v(inp, inn) vtp lin 1 {carrier:.9g} {carrier:.9g}
setplot noise1
let core = onoise_spectrum
echo "core_noise = $&core"
setplot op1
noise v(rtop) ipoly lin 1 {carrier:.9g} {carrier:.9g}
setplot noise2
let poly = onoise_spectrum
echo "poly_noise = $&poly"
ac lin 1 {carrier:.9g} {carrier:.9g}
let resistance = real(v(rtop))
echo "poly_ohms = $&resistance"
"""
    body = describing.body(vdd, carrier) + """
* NOISE READOUT
* One volt per ampere of the current that each held tank node takes from its source.
HNP inp 0 VTP 1
HNN inn 0 VTN 1
RNP inp 0 1g
RNN inn 0 1g

* POLY RESISTOR NOISE CHECK
* One bank bias resistor alone, fed by a noiseless current source.
IPOLY 0 rtop DC 0 AC 1
XRPOLY rtop 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
"""
    log = fixture.run(env["dir"], "noise", fixture.deck("yerva core noise at the calibrated code",
                                                       body, control, vdd))
    differential = fixture.printed(log, "core_noise") ** 2 / 4     # port current (Ip - In) / 2
    poly_ratio = fixture.printed(log, "poly_noise") ** 2 / (
        4 * model.BOLTZMANN * (env["temp"] + model.KELVIN) * fixture.printed(log, "poly_ohms"))
    return differential, poly_ratio


# MAIN

def main():
    env = fixture.corner()
    vdd = env["vdd"]

    # TANK
    carrier_bank4, coil_loss, load_loss = describing.loaded_tank(env, vdd)
    half = coil_half()
    bank_capacitance, bank_q = bank_parameters(env)
    coil_model_loss = float(model.coil_admittance(half, carrier_bank4).real)
    fixed = model.fixed_capacitance(half, bank_capacitance[BANK], carrier_bank4)
    bank_loss = 2 * math.pi * carrier_bank4 * bank_capacitance[BANK] / bank_q[BANK]
    tank = model.tank(half, fixed, bank_capacitance, bank_q, load_loss - bank_loss)

    # CORE AND DETECTOR
    tail = tail_currents(env)
    codes, amplitudes, admittance = describing_function(env, carrier_bank4)
    reference = admittance[codes.index(describing.SEARCH_CODE)][0].imag
    core = model.core(codes, tail, amplitudes, admittance, reference)
    trip = trip_level(env)

    # PREDICTION
    prediction = model.predict(tank, core, trip, BANK, start_amplitude=fixture.IMBALANCE)
    if prediction.fail:
        raise fixture.SimulationError(f"the model's search fails at bank {BANK}")

    # TRANSISTORS
    sigma = fixture.coil_noise_sigma(env["dir"])
    record = whole_circuit.transient(env, sigma, BANK)
    result = whole_circuit.calibration(record, vdd, fixture.ENABLE_TIME)
    if not result.done or result.fail:
        raise fixture.SimulationError(f"the whole circuit ends with DONE {result.done}, FAIL {result.fail}")
    error = abs(prediction.amplitude - result.amplitude) / result.amplitude * 100

    # PHASE NOISE
    core_noise, poly_ratio = noise_deck(env, prediction.code, prediction.carrier)
    if not 0.8 < poly_ratio < 1.25:
        raise fixture.SimulationError(f"the poly resistor gives {poly_ratio:.3f} of its thermal noise")
    thermal = 4 * model.BOLTZMANN * (env["temp"] + model.KELVIN)
    # The loads besides coil and bank are counted at the thermal noise of their conductance's size,
    # because a follower's negative input conductance still makes noise.
    other_loads = abs(tank.load_conductance)
    tank_noise = thermal * (float(model.coil_admittance(half, prediction.carrier).real) + other_loads) + core_noise
    factor = model.noise_factor(tank_noise, prediction.loss, env["temp"])
    power = model.carrier_power(prediction.amplitude, prediction.loss)
    phase_noise = model.leeson(factor, power, prediction.carrier, prediction.q_loaded, OFFSET, env["temp"])

    print(f"coil_loss_ms = {coil_loss * 1e3:.4f}")
    print(f"coil_model_loss_ms = {coil_model_loss * 1e3:.4f}")
    print(f"fixed_capacitance_ff = {fixed * 1e15:.2f}")
    print(f"other_loads_ms = {tank.load_conductance * 1e3:.4f}")
    print(f"trip_mv = {trip * 1e3:.2f}")
    for code, amplitude in enumerate(prediction.table):
        print(f"model_steady_mv_code{code} = {amplitude * 1e3:.1f}")
    for bank in range(model.BANK_CODES):
        other = model.predict(tank, core, trip, bank, start_amplitude=fixture.IMBALANCE)
        print(f"model_carrier_ghz_bank{bank} = {other.carrier / 1e9:.5f}")
        print(f"model_code_bank{bank} = {other.code}")
        print(f"model_amplitude_mv_bank{bank} = {other.amplitude * 1e3:.1f}")
    print(f"model_code = {prediction.code}")
    print(f"cal_code = {result.code}")
    print(f"model_amplitude_mv = {prediction.amplitude * 1e3:.2f}")
    print(f"amplitude_mv = {result.amplitude * 1e3:.2f}")
    print(f"amplitude_error_pct = {error:.2f}")
    print(f"model_carrier_ghz = {prediction.carrier / 1e9:.5f}")
    print(f"freq_ghz = {result.carrier / 1e9:.5f}")
    settle = prediction.settle_time * 1e6 if math.isfinite(prediction.settle_time) else 99
    print(f"model_settle_us = {settle:.4f}")
    print(f"q_loaded = {prediction.q_loaded:.3f}")
    print(f"carrier_power_dbm = {10 * math.log10(power / 1e-3):.2f}")
    print(f"poly_noise_ratio = {poly_ratio:.4f}")
    print(f"noise_factor = {factor:.4f}")
    print(f"phase_noise_dbc = {phase_noise:.2f}")

    # TABLE FOR THE LOGIC BENCH
    amplitudes_mv = " ".join(f"{amplitude * 1e3:.1f}" for amplitude in prediction.table)
    (env["dir"] / "model_amplitude.txt").write_text(f"{env['name']} {trip * 1e3:.1f} {amplitudes_mv}\n")


if __name__ == "__main__":
    try:
        main()
    except (fixture.SimulationError, model.ParameterError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

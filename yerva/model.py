"""Behavioural model of Yerva: tank, core describing function, detector and the calibration search."""

import math
from collections import namedtuple

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

CODES = 16
TOP_CODE = CODES - 1
BANK_CODES = 8
CLOCK_PERIOD = 25e-9
DWELL_CYCLES = 3
DECISION_DELAY = 62.5e-9        # code change to the falling edge whose decision the logic samples
START_DELAY = 62.5e-9           # EN edge to the tail's turn-on, through the two-stage synchroniser

Coil = namedtuple("Coil", "series_inductance series_resistance shunt_capacitance shunt_resistance")
Tank = namedtuple("Tank", "coil fixed_capacitance bank_capacitance bank_q load_conductance")
Core = namedtuple("Core", "codes tail_current amplitudes admittance reference_susceptance")
Search = namedtuple("Search", "code fail trip_code amplitude codes_visited settle_time")


class ParameterError(ValueError):
    """A model parameter is missing, not a number, or outside its physical range."""


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ParameterError(f"{name} must be a positive number, not {value!r}")
    return value


def _finite_array(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (length is not None and array.size != length):
        raise ParameterError(f"{name} must hold {length} numbers, not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not a number")
    return array


def coil(series_inductance, series_resistance, shunt_capacitance, shunt_resistance):
    """One half of the four-element coil: Ls with Rs to the centre tap, Cp with Rp to ground."""
    return Coil(_positive("series_inductance", series_inductance),
                _positive("series_resistance", series_resistance),
                _positive("shunt_capacitance", shunt_capacitance),
                _positive("shunt_resistance", shunt_resistance))


def tank(coil_half, fixed_capacitance, bank_capacitance, bank_q, load_conductance):
    bank_capacitance = _finite_array("bank_capacitance", bank_capacitance, BANK_CODES)
    bank_q = _finite_array("bank_q", bank_q, BANK_CODES)
    if np.any(bank_capacitance <= 0) or np.any(bank_q <= 0):
        raise ParameterError("bank capacitance and Q must be positive at every code")
    # The loads besides coil and bank can be negative: a source follower with a capacitive load
    # shows a negative input conductance.
    load_conductance = float(load_conductance)
    if not math.isfinite(load_conductance):
        raise ParameterError(f"load_conductance must be a number, not {load_conductance!r}")
    return Tank(coil_half, _positive("fixed_capacitance", fixed_capacitance), bank_capacitance,
                bank_q, load_conductance)


def core(codes, tail_current, amplitudes, admittance, reference_susceptance):
    """Describing function of the core at the measured codes.

    admittance[k][j] is the pair's fundamental current over the differential tank voltage at
    codes[k] and amplitudes[j] (differential peak, the first amplitude 0 for the small signal).
    tail_current holds one side's tail current at every code 0 to 15. reference_susceptance is the
    core's small-signal susceptance in the state where the tank's fixed capacitance was fitted.
    """
    codes = [int(code) for code in codes]
    if len(codes) < 2 or codes != sorted(set(codes)) or codes[0] < 0 or codes[-1] > TOP_CODE:
        raise ParameterError(f"describing codes {codes} must rise within 0 to {TOP_CODE}")
    if codes[0] != 0 or codes[-1] != TOP_CODE:
        raise ParameterError("describing codes must span 0 to the top code")
    tail_current = _finite_array("tail_current", tail_current, CODES)
    if np.any(tail_current <= 0):
        raise ParameterError("tail current must be positive at every code")
    amplitudes = _finite_array("amplitudes", amplitudes)
    if amplitudes[0] != 0 or np.any(np.diff(amplitudes) <= 0):
        raise ParameterError("amplitudes must start at 0 and rise")
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (len(codes), amplitudes.size) or not np.all(np.isfinite(admittance)):
        raise ParameterError(f"admittance must be a finite {len(codes)} x {amplitudes.size} table")
    reference_susceptance = float(reference_susceptance)
    if not math.isfinite(reference_susceptance):
        raise ParameterError("reference susceptance must be a number")
    return Core(codes, tail_current, amplitudes, admittance, reference_susceptance)


# TANK

def coil_admittance(coil_half, frequency):
    """Differential admittance of the coil, port current (Ip - In) / 2 over Vp - Vn.

    Y = 1 / (2 (Rs + j w Ls)) + 1 / (2 (Rp + 1 / (j w Cp)))
    """
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = 2 * (coil_half.series_resistance + 1j * omega * coil_half.series_inductance)
    shunt = 2 * (coil_half.shunt_resistance + 1 / (1j * omega * coil_half.shunt_capacitance))
    return 1 / series + 1 / shunt


def bank_conductance(tank_model, bank, frequency):
    """Loss of the bank at a code, G = w C / Q, with C and Q from the bank bench."""
    omega = 2 * np.pi * frequency
    return omega * tank_model.bank_capacitance[bank] / tank_model.bank_q[bank]


def tank_admittance(tank_model, bank, frequency, shift=0.0):
    """Y = Y_coil + G_loads + G_bank + j w (C_fixed + C_bank) + j B_shift.

    B_shift is the core's susceptance at its swing less that of the fitted small-signal state.
    """
    omega = 2 * np.pi * frequency
    capacitance = tank_model.fixed_capacitance + tank_model.bank_capacitance[bank]
    return (coil_admittance(tank_model.coil, frequency) + tank_model.load_conductance
            + bank_conductance(tank_model, bank, frequency) + 1j * (omega * capacitance + shift))


def carrier(tank_model, bank, shift=0.0, low=1.5e9, high=3.5e9):
    """Frequency where the tank's susceptance crosses zero, by bisection."""
    def susceptance(frequency):
        return tank_admittance(tank_model, bank, frequency, shift).imag

    if not susceptance(low) < 0 < susceptance(high):
        raise ParameterError(f"bank code {bank}: the tank has no resonance between {low:g} and {high:g} Hz")
    for _ in range(80):
        middle = (low + high) / 2
        if susceptance(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fixed_capacitance(coil_half, bank_capacitance, frequency):
    """C_fixed that puts the resonance at frequency: Im(Y_coil) + w (C_fixed + C_bank) = 0."""
    omega = 2 * np.pi * frequency
    value = -coil_admittance(coil_half, frequency).imag / omega - bank_capacitance
    return _positive("fixed capacitance", value)


def loss_conductance(tank_model, bank, frequency):
    """Whole loss of the tank: coil, bank and loads, G = Re(Y)."""
    return float(tank_admittance(tank_model, bank, frequency).real)


def susceptance_slope(tank_model, bank, frequency):
    """dB/dw at frequency, twice the effective differential capacitance."""
    step = frequency * 1e-5
    upper = tank_admittance(tank_model, bank, frequency + step).imag
    lower = tank_admittance(tank_model, bank, frequency - step).imag
    return (upper - lower) / (2 * np.pi * 2 * step)


def q_loaded(tank_model, bank, frequency):
    """Q_L = (w / 2G) dB/dw, which is w C / G for a parallel tank."""
    omega = 2 * np.pi * frequency
    return omega * susceptance_slope(tank_model, bank, frequency) / (
        2 * loss_conductance(tank_model, bank, frequency))


# CORE

def active_conductance(core_model, code, amplitude):
    """G_a(A) = -Re(Y_core) at a code, linear in amplitude and, between measured codes, in tail current."""
    if not 0 <= code <= TOP_CODE:
        raise ParameterError(f"code {code} is outside 0 to {TOP_CODE}")
    if amplitude > core_model.amplitudes[-1]:
        raise ParameterError(f"amplitude {amplitude:.4g} V is above the describing sweep")
    by_code = [np.interp(amplitude, core_model.amplitudes, -row.real) for row in core_model.admittance]
    return _between_codes(core_model, code, by_code)


def susceptance_shift(core_model, code, amplitude):
    """B_shift = Im(Y_core) at the code and swing less the fitted state's, between codes by tail current."""
    by_code = [np.interp(amplitude, core_model.amplitudes, row.imag) for row in core_model.admittance]
    return _between_codes(core_model, code, by_code) - core_model.reference_susceptance


def _between_codes(core_model, code, by_code):
    if code in core_model.codes:
        return float(by_code[core_model.codes.index(code)])
    upper = next(k for k, measured in enumerate(core_model.codes) if measured > code)
    lower = upper - 1
    currents = core_model.tail_current
    low_current = currents[core_model.codes[lower]]
    high_current = currents[core_model.codes[upper]]
    fraction = (currents[code] - low_current) / (high_current - low_current)
    return float(by_code[lower] + fraction * (by_code[upper] - by_code[lower]))


def steady_amplitude(core_model, code, loss):
    """Amplitude where G_a(A) = G_loss, from the small-signal end; 0 if the core can't start."""
    amplitudes = core_model.amplitudes
    excess = [active_conductance(core_model, code, amplitude) - loss for amplitude in amplitudes]
    if excess[0] <= 0:
        return 0.0
    for k in range(1, len(amplitudes)):
        if excess[k] < 0:
            fraction = excess[k - 1] / (excess[k - 1] - excess[k])
            return float(amplitudes[k - 1] + fraction * (amplitudes[k] - amplitudes[k - 1]))
    raise ParameterError(f"code {code}: the core still has gain at {amplitudes[-1]:.3g} V, the sweep's top")


def amplitude_table(core_model, loss):
    return [steady_amplitude(core_model, code, loss) for code in range(CODES)]


def envelope_step(core_model, code, loss, slope, amplitude, duration, steps=200):
    """Envelope after duration from amplitude, dA/dt = A (G_a(A) - G_loss) / (dB/dw).

    The envelope approaches the steady amplitude without crossing it, so a step that would cross
    it lands on it. That keeps the integration stable where the envelope is fast.
    """
    steady = steady_amplitude(core_model, code, loss)
    dt = duration / steps
    for _ in range(steps):
        growth = (active_conductance(core_model, code, amplitude) - loss) / slope
        moved = amplitude * math.exp(max(min(growth * dt, 50.0), -50.0))
        if (amplitude - steady) * (moved - steady) <= 0:
            return steady if steady > 0 else moved
        amplitude = moved
    return amplitude


# SEARCH

def search(amplitudes, trip):
    """Upward search on steady amplitudes: the first code above trip, plus one code of margin.

    The search never bisects, so an amplitude that falls again near full scale does not move the
    result. No trip by the top code, or a trip only there, leaves the top code and FAIL.
    """
    amplitudes = _finite_array("amplitude table", amplitudes, CODES)
    trip = _positive("trip", trip)
    for code, amplitude in enumerate(amplitudes):
        if amplitude > trip:
            if code == TOP_CODE:
                return TOP_CODE, True, code
            return code + 1, False, code
    return TOP_CODE, True, None


def search_in_time(core_model, loss, slope, trip, start_amplitude, target=0.400, tolerance=0.15):
    """The search as the logic runs it, with the envelope growing through each dwell.

    The decision used at a code is taken DECISION_DELAY after the code change. The settle time
    runs from the EN edge to the first time the envelope enters target +/- tolerance at the
    calibrated code and stays.
    """
    amplitude = start_amplitude
    visited = []
    for code in range(CODES):
        visited.append(code)
        amplitude = envelope_step(core_model, code, loss, slope, amplitude, DECISION_DELAY)
        tripped = amplitude > trip
        amplitude = envelope_step(core_model, code, loss, slope, amplitude,
                                  DWELL_CYCLES * CLOCK_PERIOD - DECISION_DELAY)
        if tripped or code == TOP_CODE:
            break
    fail = code == TOP_CODE
    trip_code = code if tripped else None
    final = code if fail else code + 1
    elapsed = START_DELAY + len(visited) * DWELL_CYCLES * CLOCK_PERIOD
    settle = settle_from(core_model, final, loss, slope, amplitude, target, tolerance)
    return Search(final, fail, trip_code, steady_amplitude(core_model, final, loss), visited,
                  elapsed + settle)


def settle_from(core_model, code, loss, slope, amplitude, target, tolerance, step=5e-9, limit=400):
    """Time for the envelope to enter target +/- tolerance and stay there (inf if it never does)."""
    final = steady_amplitude(core_model, code, loss)
    if abs(final - target) > tolerance * target:
        return math.inf
    for count in range(limit):
        if abs(amplitude - target) <= tolerance * target:
            return count * step
        amplitude = envelope_step(core_model, code, loss, slope, amplitude, step, steps=20)
    return math.inf


# PREDICTION

Prediction = namedtuple("Prediction", "bank carrier loss q_loaded code fail amplitude table settle_time")


def predict(tank_model, core_model, trip, bank, start_amplitude=1e-3, iterations=4):
    """Calibrated code, amplitude and carrier at a bank code.

    The carrier moves with the core's susceptance at the calibrated swing, and the loss with the
    carrier, so the two are iterated from the small-signal resonance.
    """
    shift = 0.0
    for _ in range(iterations):
        frequency = carrier(tank_model, bank, shift)
        loss = loss_conductance(tank_model, bank, frequency)
        slope = susceptance_slope(tank_model, bank, frequency)
        table = amplitude_table(core_model, loss)
        result = search_in_time(core_model, loss, slope, trip, start_amplitude)
        shift = susceptance_shift(core_model, result.code, result.amplitude)
    return Prediction(bank, frequency, loss, q_loaded(tank_model, bank, frequency), result.code,
                      result.fail, result.amplitude, table, result.settle_time)


# PHASE NOISE

def noise_factor(tank_noise, loss, temperature):
    """F = S_i / (4 k T G_loss), the tank's whole noise current over that of its loss alone."""
    reference = 4 * BOLTZMANN * (temperature + KELVIN) * loss
    return _positive("tank noise density", tank_noise) / reference


def carrier_power(amplitude, loss):
    """P = G_loss A^2 / 2 for a differential peak amplitude A."""
    return loss * amplitude ** 2 / 2


def leeson(factor, power, frequency, quality, offset, temperature):
    """L(df) = 10 log10(2 F k T / P (1 + (f0 / (2 Q_L df))^2)), in dBc/Hz."""
    thermal = 2 * factor * BOLTZMANN * (temperature + KELVIN) / power
    return 10 * math.log10(thermal * (1 + (frequency / (2 * quality * offset)) ** 2))

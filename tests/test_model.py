import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from yerva import model

CASES = ROOT / "tests" / "cases"


def ideal_tank(inductance, capacitance, resistance):
    """A differential L, C and R: the coil's series and shunt losses made negligible."""
    half = model.coil(inductance / 2, 1e-12, 1e-21, 1e15)
    bank = [1e-18] * model.BANK_CODES
    return model.tank(half, capacitance - 1e-18, bank, [1e12] * model.BANK_CODES, 1 / resistance)


def flat_core(gain):
    """A core whose active conductance falls linearly with swing, gain[code] siemens at zero swing."""
    amplitudes = np.linspace(0, 1.0, 11)
    codes = list(range(model.CODES))
    admittance = [[-gain[code] * (1 - amplitude) for amplitude in amplitudes] for code in codes]
    return model.core(codes, np.linspace(1e-3, 2e-3, model.CODES), amplitudes, admittance, 0.0)


# TANK

def test_known_tank_gives_its_carrier_and_q():
    inductance, capacitance, resistance = 4e-9, 1.0e-12, 500.0
    tank = ideal_tank(inductance, capacitance, resistance)
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    frequency = model.carrier(tank, 0)
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert model.loss_conductance(tank, 0, frequency) == pytest.approx(1 / resistance, rel=1e-6)
    quality = resistance / (2 * math.pi * expected * inductance)
    assert model.q_loaded(tank, 0, frequency) == pytest.approx(quality, rel=1e-4)


def test_fixed_capacitance_restores_the_fitted_carrier():
    half = model.coil(2e-9, 3.519, 40e-15, 1e3)
    bank = np.linspace(300e-15, 100e-15, model.BANK_CODES)
    fixed = model.fixed_capacitance(half, bank[4], 2.43e9)
    tank = model.tank(half, fixed, bank, [60.0] * model.BANK_CODES, 0.0)
    assert model.carrier(tank, 4) == pytest.approx(2.43e9, rel=1e-7)
    assert model.carrier(tank, 0) < model.carrier(tank, 4) < model.carrier(tank, 7)


# SEARCH

def bisected(amplitudes, trip):
    """First code above trip as a bisection would find it, for comparison only."""
    low, high = 0, model.TOP_CODE
    while low < high:
        middle = (low + high) // 2
        if amplitudes[middle] > trip:
            high = middle
        else:
            low = middle + 1
    return low


def test_search_with_a_bump_near_full_scale_returns_first_trip_plus_one():
    amplitudes = [0, 0, 0, 0, 60, 120, 180, 240, 360, 400, 380, 300, 250, 200, 150, 100]
    amplitudes = [value * 1e-3 for value in amplitudes]
    code, fail, trip_code = model.search(amplitudes, 0.350)
    assert (code, fail, trip_code) == (9, False, 8)
    assert bisected(amplitudes, 0.350) == model.TOP_CODE


def test_search_trip_at_code_zero():
    assert model.search([0.5] * model.CODES, 0.35) == (1, False, 0)


def test_search_saturates_and_fails():
    assert model.search([0.1] * model.CODES, 0.35) == (model.TOP_CODE, True, None)
    only_top = [0.1] * model.TOP_CODE + [0.4]
    assert model.search(only_top, 0.35) == (model.TOP_CODE, True, model.TOP_CODE)


def test_search_in_time_matches_the_steady_search_when_the_envelope_is_fast():
    gain = np.linspace(1.0e-3, 4.0e-3, model.CODES)
    core = flat_core(gain)
    loss = 2.0e-3
    table = model.amplitude_table(core, loss)
    steady = model.search(table, 0.35)
    timed = model.search_in_time(core, loss, slope=1e-14, trip=0.35, start_amplitude=1e-3)
    assert (timed.code, timed.fail, timed.trip_code) == steady
    assert timed.codes_visited == list(range(steady[2] + 1))


def test_slow_envelope_trips_later_than_the_steady_table():
    gain = np.linspace(1.0e-3, 4.0e-3, model.CODES)
    core = flat_core(gain)
    steady = model.search(model.amplitude_table(core, 2.0e-3), 0.35)
    timed = model.search_in_time(core, 2.0e-3, slope=2e-10, trip=0.35, start_amplitude=1e-3)
    assert timed.code > steady[0]


def test_steady_amplitude_where_gain_meets_loss():
    core = flat_core([3e-3] * model.CODES)
    # G_a(A) = 3 mS (1 - A) meets 2 mS at A = 1/3
    assert model.steady_amplitude(core, 5, 2e-3) == pytest.approx(1 / 3, rel=1e-6)
    assert model.steady_amplitude(core, 5, 4e-3) == 0.0


# PHASE NOISE

def test_leeson_by_hand():
    # 2 k T / P at 300.15 K and 1 mW, times (1 + (2.44e9 / (2 * 10 * 1e6))^2)
    expected = 10 * math.log10(2 * 1.380649e-23 * 300.15 / 1e-3 * (1 + 122.0 ** 2))
    assert model.leeson(1.0, 1e-3, 2.44e9, 10.0, 1e6, 27.0) == pytest.approx(expected, abs=1e-9)


def test_noise_factor_of_the_loss_alone_is_one():
    density = 4 * model.BOLTZMANN * (27 + model.KELVIN) * 2e-3
    assert model.noise_factor(density, 2e-3, 27) == pytest.approx(1.0)


# BAD PARAMETERS

def test_missing_bank_code_fails():
    half = model.coil(2e-9, 3.5, 40e-15, 1e3)
    with pytest.raises(model.ParameterError):
        model.tank(half, 500e-15, [100e-15] * 7, [60.0] * 7, 0.0)


@pytest.mark.parametrize("value", [float("nan"), -1e-9, 0.0])
def test_bad_coil_value_fails(value):
    with pytest.raises(model.ParameterError):
        model.coil(value, 3.5, 40e-15, 1e3)


def test_garbled_describing_table_fails():
    amplitudes = np.linspace(0, 1.0, 11)
    with pytest.raises(model.ParameterError):
        model.core([0, 8, 15], np.ones(model.CODES) * 1e-3, amplitudes, [[0j] * 10] * 3, 0.0)
    with pytest.raises(model.ParameterError):
        model.core([0, 8], np.ones(model.CODES) * 1e-3, amplitudes, [[0j] * 11] * 2, 0.0)
    with pytest.raises(model.ParameterError):
        model.core([0, 8, 15], np.ones(model.CODES) * 1e-3, amplitudes, [[complex("nan")] * 11] * 3, 0.0)


def test_garbled_amplitude_table_fails():
    with pytest.raises(model.ParameterError):
        model.search([0.1] * 15, 0.35)
    with pytest.raises(model.ParameterError):
        model.search([0.1] * 15 + [float("nan")], 0.35)


def test_coil_netlist_without_a_value_fails():
    import model as bench

    with pytest.raises(ValueError):
        bench.coil_half(CASES / "coil_no_series_loss.spice")
    with pytest.raises(ValueError):
        bench.spice_number("2nH?")


def test_coil_netlist_is_read():
    import model as bench

    half = bench.coil_half()
    assert half.series_inductance == pytest.approx(2e-9)
    assert half.series_resistance == pytest.approx(3.519)

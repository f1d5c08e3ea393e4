import math

import numpy as np
import pytest

from yerva import fixture, whole_circuit

VDD = 1.8
F0 = 2.44e9
BAND = (2.400e9, 2.483e9)
CENTRE = 2.4415e9
# Prescan carriers falling with the bank code, as the bank's capacitance grows
FALLING = [2.66e9, 2.62e9, 2.58e9, 2.54e9, 2.50e9, 2.46e9, 2.42e9, 2.38e9]


def record(pins, time=None):
    time = np.linspace(0, 1e-6, 1001) if time is None else time
    vectors = {name: np.full_like(time, VDD if value else 0.0) for name, value in pins.items()}
    return whole_circuit.Record(time, vectors, 0.0, time[-1])


def code_pins(code, done=0, fail=0):
    pins = {name: (code >> k) & 1 for k, name in enumerate(whole_circuit.CODE_PINS)}
    pins.update({"v(done)": done, "v(fail)": fail})
    return pins


def bank_pins(bank):
    return {name: (bank >> k) & 1 for k, name in enumerate(whole_circuit.BANK_BITS)}


# LOGIC LEVELS

@pytest.mark.parametrize("code", [1, 8, 9, 14])
def test_code_is_read_least_significant_first(code):
    state = whole_circuit.logic_state(record(code_pins(code, done=1)), VDD, 0.5e-6)
    assert state == (code, 1, 0)


@pytest.mark.parametrize("bank", [1, 4, 6])
def test_bank_is_read_least_significant_first(bank):
    assert whole_circuit.bank_driven(record(bank_pins(bank)), VDD, 0.5e-6) == bank


def test_bank_step_is_seen_at_its_time():
    trace = record(bank_pins(4))
    trace.vectors["bank0"][trace.time > 0.6e-6] = VDD
    trace.vectors["bank1"][trace.time > 0.6e-6] = VDD

    assert whole_circuit.bank_driven(trace, VDD, 0.5e-6) == 4
    assert whole_circuit.bank_driven(trace, VDD, 0.7e-6) == 7


def test_level_between_rails_is_refused():
    trace = record(code_pins(3))
    trace.vectors["v(code1)"][:] = 0.9
    with pytest.raises(fixture.SimulationError, match="between levels"):
        whole_circuit.logic_state(trace, VDD, 0.5e-6)


def test_level_outside_the_record_is_refused():
    with pytest.raises(fixture.SimulationError, match="outside"):
        whole_circuit.bank_driven(record(bank_pins(4)), VDD, 2e-6)


def test_missing_pin_is_refused():
    pins = code_pins(5)
    del pins["v(code2)"]
    with pytest.raises(KeyError):
        whole_circuit.logic_state(record(pins), VDD, 0.5e-6)


def test_level_that_is_not_a_number_is_refused():
    with pytest.raises(fixture.SimulationError, match="not a number"):
        whole_circuit.level(math.nan, VDD, "v(done)")


# CALIBRATED OSCILLATION

def oscillation(enable, stop, settle, end=None):
    """Tank pins of an envelope that enters 400 mV less 15% at enable + settle, then dies at stop."""
    end = stop if end is None else end
    time = np.arange(0, end + 2.5e-12, 5e-12)
    tau = settle / math.log(1 / 0.15)
    envelope = np.where(time > enable, 0.4 * (1 - np.exp(-(time - enable) / tau)), 0.0)
    envelope[time > stop] = 0.0
    differential = envelope * np.sin(2 * np.pi * F0 * time)
    common = 1.2 + 0.005 * np.sin(2 * np.pi * 2 * F0 * time)
    vectors = {"v(tankp)": common + differential / 2, "v(tankn)": common - differential / 2,
               "idd": 7e-3 + 1e-3 * np.sin(2 * np.pi * F0 * time)}
    vectors.update({name: np.full_like(time, VDD if value else 0.0)
                    for name, value in code_pins(11, done=1).items()})
    return whole_circuit.Record(time, vectors, 0.0, time[-1])


def mean_envelope(enable, stop, settle):
    time = np.linspace(stop - whole_circuit.WINDOW, stop, 10001)
    return float(np.mean(0.4 * (1 - np.exp(-(time - enable) * math.log(1 / 0.15) / settle))))


def test_calibration_figures_of_a_known_start():
    result = whole_circuit.calibration(oscillation(0.1e-6, 1.9e-6, 0.8e-6), VDD, 0.1e-6, 1.9e-6)

    assert (result.code, result.done, result.fail) == (11, 1, 0)
    assert result.amplitude == pytest.approx(mean_envelope(0.1e-6, 1.9e-6, 0.8e-6), rel=1e-3)
    assert result.carrier == pytest.approx(F0, rel=1e-5)
    assert result.settle == pytest.approx(0.8e-6, abs=2e-9)
    assert result.idd == pytest.approx(7e-3, rel=1e-3)
    assert result.cm_amplitude == pytest.approx(0.005, rel=1e-2)
    assert result.spur < -60


def test_calibration_ends_at_its_stop():
    trace = oscillation(1.75e-6, 3.55e-6, 0.6e-6, end=3.8e-6)
    result = whole_circuit.calibration(trace, VDD, 1.75e-6, 3.55e-6)

    assert result.amplitude == pytest.approx(mean_envelope(1.75e-6, 3.55e-6, 0.6e-6), rel=1e-3)
    assert result.settle == pytest.approx(0.6e-6, abs=2e-9)


def test_calibration_refuses_a_short_record():
    trace = oscillation(0.1e-6, 1.9e-6, 0.8e-6, end=1.5e-6)
    with pytest.raises(ValueError, match="truncated"):
        whole_circuit.calibration(trace, VDD, 0.1e-6, 1.9e-6)


# TAIL HEADROOM

def test_lowest_of_a_swinging_node():
    time = np.linspace(0, 300e-9, 30001)
    values = 0.35 + 0.12 * np.sin(2 * np.pi * F0 * time)

    assert whole_circuit.lowest(time, values, 100e-9, 300e-9) == pytest.approx(0.23, abs=1e-4)


def test_lowest_ignores_what_lies_before_the_window():
    time = np.linspace(0, 300e-9, 3001)
    values = np.where(time < 100e-9, -0.5, 0.3)

    assert whole_circuit.lowest(time, values, 150e-9, 300e-9) == pytest.approx(0.3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 100e-9), (100e-9, 400e-9), (200e-9, 100e-9)])
def test_lowest_refuses_a_window_outside_the_record(start, stop):
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(ValueError, match="not inside"):
        whole_circuit.lowest(time, np.zeros_like(time), start, stop)


def test_lowest_refuses_a_garbled_trace():
    time = np.linspace(0, 300e-9, 301)
    values = np.zeros_like(time)
    values[250] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        whole_circuit.lowest(time, values, 100e-9, 300e-9)
    with pytest.raises(ValueError, match="equal length"):
        whole_circuit.lowest(time, values[:-1], 100e-9, 300e-9)


def test_headroom_is_lowest_voltage_less_vdsat():
    worst = whole_circuit.headroom({"p": 0.30, "n": 0.31}, {"p": 0.12, "n": 0.12})

    assert worst.margin == pytest.approx(0.18)
    assert (worst.side, worst.lowest, worst.saturation) == ("p", 0.30, 0.12)


@pytest.mark.parametrize("sides", [("p", "n"), ("n", "p")])
def test_headroom_takes_the_worse_side_in_both_orders(sides):
    worse, better = sides
    worst = whole_circuit.headroom({worse: 0.25, better: 0.20}, {worse: 0.20, better: 0.10})

    assert worst.side == worse
    assert worst.margin == pytest.approx(0.05)


def test_headroom_below_saturation_is_negative():
    worst = whole_circuit.headroom({"p": 0.08, "n": 0.30}, {"p": 0.14, "n": 0.14})

    assert worst.margin == pytest.approx(-0.06)


@pytest.mark.parametrize("lowest, saturation, message", [
    ({"p": 0.3}, {"p": 0.1, "n": 0.1}, "same sides"),
    ({}, {}, "same sides"),
    ({"p": 0.3, "n": math.nan}, {"p": 0.1, "n": 0.1}, "not finite"),
    ({"p": 0.3, "n": 0.3}, {"p": 0.1, "n": -0.1}, "not positive"),
    ({"p": 0.3, "n": 0.3}, {"p": 0.1, "n": 0.0}, "not positive"),
])
def test_headroom_refuses_bad_input(lowest, saturation, message):
    with pytest.raises(ValueError, match=message):
        whole_circuit.headroom(lowest, saturation)


# BANK CHOICE

def test_nearest_code():
    assert whole_circuit.nearest_code(FALLING, CENTRE) == 5
    assert whole_circuit.nearest_code(FALLING[::-1], CENTRE) == 2


@pytest.mark.parametrize("carriers", [[], [2.4e9, math.nan], [2.4e9, -2.4e9]])
def test_nearest_code_refuses_bad_input(carriers):
    with pytest.raises(ValueError):
        whole_circuit.nearest_code(carriers, CENTRE)


def test_no_neighbour_in_band():
    assert whole_circuit.towards_band(FALLING, 5, 2.45e9, BAND) is None


def test_neighbour_above_the_band_has_more_capacitance():
    assert whole_circuit.towards_band(FALLING, 5, 2.49e9, BAND) == 6
    assert whole_circuit.towards_band(FALLING[::-1], 2, 2.49e9, BAND) == 1


def test_neighbour_below_the_band_has_less_capacitance():
    assert whole_circuit.towards_band(FALLING, 5, 2.39e9, BAND) == 4
    assert whole_circuit.towards_band(FALLING[::-1], 2, 2.39e9, BAND) == 3


def test_no_neighbour_past_the_last_code():
    assert whole_circuit.towards_band(FALLING, 7, 2.50e9, BAND) is None
    assert whole_circuit.towards_band(FALLING, 0, 2.30e9, BAND) is None


def test_neighbour_refuses_a_carrier_that_is_not_a_number():
    with pytest.raises(ValueError):
        whole_circuit.towards_band(FALLING, 5, math.nan, BAND)


# PIN SOURCES

def test_edges_write_each_change_once():
    text = fixture.edges(0, [(100e-9, 1), (1.65e-6, 0), (1.75e-6, 1)])

    assert text == ("PWL(0 0 1e-07 0 1.005e-07 {vdd} 1.65e-06 {vdd} 1.6505e-06 0 "
                    "1.75e-06 0 1.7505e-06 {vdd})")


def test_edges_without_a_change_give_a_level():
    assert fixture.edges(1, [(1.5e-6, 1)]) == "{vdd}"
    assert fixture.edges(0, []) == "0"


@pytest.mark.parametrize("changes", [[(1e-6, 2)], [(1e-6, 1), (0.5e-6, 0)], [(0.0, 1)],
                                     [(1e-6, 0), (0.5e-6, 1)]])
def test_edges_refuse_bad_changes(changes):
    with pytest.raises(fixture.SimulationError):
        fixture.edges(0, changes)


def test_bank_step_sets_each_pin_from_its_bit():
    text = fixture.bench(1.62, logic="gates", bank=4, bank_steps=[(1.5e-6, 7)])
    sources = {line.split()[0]: line.split(None, 3)[3] for line in text.splitlines()
               if line.startswith("VBK")}

    assert sources["VBK2"] == "{vdd}"
    assert sources["VBK1"] == sources["VBK0"] == "PWL(0 0 1.5e-06 0 1.5005e-06 {vdd})"


def test_default_bench_keeps_one_enable_rise():
    text = fixture.bench(1.8, logic="gates", bank=5)
    lines = [line for line in text.splitlines() if line.startswith(("VEN", "VBK"))]

    assert lines == ["VEN en_s 0 PWL(0 0 1e-07 0 1.005e-07 {vdd})", "VBK0 bank0_s 0 {vdd}",
                     "VBK1 bank1_s 0 0", "VBK2 bank2_s 0 {vdd}"]


def test_sequences_need_the_gates():
    with pytest.raises(fixture.SimulationError, match="gate-level"):
        fixture.bench(1.8, logic="static", bank_steps=[(1e-6, 7)])
    with pytest.raises(fixture.SimulationError, match="gate-level"):
        fixture.bench(1.8, logic="static", enable=[(1e-7, 1)])


def test_power_up_ramps_the_supply_and_ties_en_and_bank_to_it():
    text = fixture.bench(1.98, logic="gates", bank=4, supply_ramp=100e-9, reset_release=1.1e-6)
    lines = text.splitlines()

    assert "VSUP vsup 0 PWL(0 0 1e-07 {vdd})" in lines
    assert "VRST rst_s 0 PWL(0 0 1.1e-06 0 1.1005e-06 {vdd})" in lines
    assert "REN vsup en 1k" in lines
    assert not any(line.startswith(("VEN", "VBK")) for line in lines)
    assert [line for line in lines if line.startswith("RBK")] == [
        "RBK0 0 bank0 1k", "RBK1 0 bank1 1k", "RBK2 vsup bank2 1k"]


def test_default_bench_has_its_supply_up_from_the_start():
    lines = fixture.bench(1.8, logic="gates").splitlines()
    assert "VSUP vsup 0 {vdd}" in lines
    assert "VRST rst_s 0 PWL(0 0 2e-08 0 2.05e-08 {vdd})" in lines


def test_power_up_takes_no_other_sequence():
    with pytest.raises(fixture.SimulationError, match="gate-level"):
        fixture.bench(1.8, logic="static", supply_ramp=100e-9)
    with pytest.raises(fixture.SimulationError, match="power-up"):
        fixture.bench(1.8, logic="gates", supply_ramp=100e-9, enable=[(1e-7, 1)])
    with pytest.raises(fixture.SimulationError, match="power-up"):
        fixture.bench(1.8, logic="gates", supply_ramp=100e-9, bank_steps=[(1e-6, 7)])


def test_kick_is_added_only_when_asked():
    from yerva import fixture
    plain = fixture.bench(1.8, logic="static")
    kicked = fixture.bench(1.8, logic="static", kick=True)
    assert "IKD tankp tankn" not in plain
    assert kicked.count("IKD tankp tankn PULSE(0 1m") == 1


# RECORD END

def done_record(rise, end, step=10e-12):
    time = np.arange(0.0, end + step / 2, step)
    return time, np.where(time >= rise, VDD, 0.0)


def test_record_ends_hold_after_done():
    time, done = done_record(0.6e-6, 0.6e-6 + whole_circuit.HOLD + 5e-12)
    end = whole_circuit.record_end(time, done, VDD, 0.1e-6, 2.0e-6)
    assert end == pytest.approx(0.6e-6 + whole_circuit.HOLD, abs=20e-12)


def test_record_without_done_runs_to_the_hard_stop():
    time = np.arange(0.0, 2.0e-6 + 5e-12, 10e-12)
    end = whole_circuit.record_end(time, np.zeros_like(time), VDD, 0.1e-6, 2.0e-6)
    assert end == pytest.approx(2.0e-6, abs=20e-12)


def test_record_cut_short_is_refused():
    time, done = done_record(0.6e-6, 0.6e-6 + whole_circuit.HOLD / 2)
    with pytest.raises(fixture.SimulationError):
        whole_circuit.record_end(time, done, VDD, 0.1e-6, 2.0e-6)


def test_record_without_done_that_stops_early_is_refused():
    time = np.arange(0.0, 1.0e-6, 10e-12)
    with pytest.raises(fixture.SimulationError):
        whole_circuit.record_end(time, np.zeros_like(time), VDD, 0.1e-6, 2.0e-6)


def test_done_before_the_last_enable_is_not_the_watched_one():
    # DONE of a first calibration, then low from the re-enable, then high again
    time = np.arange(0.0, 2.5e-6, 10e-12)
    done = np.where((time > 0.5e-6) & (time < 1.6e-6) | (time >= 1.8e-6), VDD, 0.0)
    end_time = 1.8e-6 + whole_circuit.HOLD
    keep = time <= end_time + 5e-12
    end = whole_circuit.record_end(time[keep], done[keep], VDD, 1.7e-6, 3.6e-6)
    assert end == pytest.approx(end_time, abs=20e-12)


def test_done_still_high_at_the_last_enable_is_refused():
    # DONE of a first calibration that has not fallen by the re-enable would fire the stop at once
    time = np.arange(0.0, 1.7e-6 + whole_circuit.HOLD + 5e-12, 10e-12)
    done = np.where(time > 0.5e-6, VDD, 0.0)
    with pytest.raises(fixture.SimulationError):
        whole_circuit.record_end(time, done, VDD, 1.7e-6, 3.6e-6)


# PRINTED FIGURES

def test_calibration_figures_print_99_us_for_no_settling_and_need_done_without_fail():
    base = dict(code=3, done=1, fail=0, amplitude=0.38874, carrier=2.5309e9, settle=2.134e-7,
                spur=-76.4, spur_frequency=2.45e9, idd=5.4e-3, cm_amplitude=0.014)
    figures = whole_circuit.calibration_figures(whole_circuit.Calibration(**base))
    assert figures == {"cal_code": "3", "done": "1", "fail": "0", "calibrated": "1",
                       "amplitude_mv": "388.74", "settle_us": "0.2134", "freq_ghz": "2.53090"}

    never = whole_circuit.calibration_figures(whole_circuit.Calibration(**{**base, "settle": math.inf}))
    assert never["settle_us"] == "99.0000"
    failed = whole_circuit.calibration_figures(whole_circuit.Calibration(**{**base, "fail": 1}))
    assert failed["calibrated"] == "0"
    undone = whole_circuit.calibration_figures(whole_circuit.Calibration(**{**base, "done": 0}))
    assert undone["calibrated"] == "0"

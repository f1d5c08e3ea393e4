import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yerva import measure

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
AMPLITUDE = 0.2


def jittered_time(t_end, seed=1, low=0.5e-12, high=2e-12):
    steps = np.random.default_rng(seed).uniform(low, high, int(t_end / low) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end - low / 2], t_end)


def carrier(t, tones=()):
    v = AMPLITUDE * np.sin(2 * np.pi * F0 * t)
    v += 0.05 * AMPLITUDE * np.sin(2 * np.pi * 2 * F0 * t + 0.3)
    v += 0.03 * AMPLITUDE * np.sin(2 * np.pi * 3 * F0 * t + 1.1)
    for level, tone in tones:
        v += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * np.pi * tone * t + 0.7)
    return v


# AMPLITUDE AND FREQUENCY

def test_sine_amplitude_and_frequency():
    t = jittered_time(100e-9)
    v = 0.015 + AMPLITUDE * np.sin(2 * np.pi * F0 * t + 0.4)

    assert measure.amplitude(t, v, 20e-9, 100e-9) == pytest.approx(AMPLITUDE, rel=2e-3)
    assert measure.frequency(t, v, 20e-9, 100e-9) == pytest.approx(F0, rel=1e-5)


def test_amplitude_of_a_slower_smaller_sine():
    t = jittered_time(100e-9, seed=2)
    v = 0.05 * np.sin(2 * np.pi * 1.22e9 * t)

    assert measure.amplitude(t, v, 0, 100e-9) == pytest.approx(0.05, rel=2e-3)
    assert measure.frequency(t, v, 0, 100e-9) == pytest.approx(1.22e9, rel=1e-5)


def test_ripple_at_the_crossing_is_not_a_cycle():
    t = jittered_time(20e-9)
    v = AMPLITUDE * np.sin(2 * np.pi * F0 * t) + 0.005 * np.sin(2 * np.pi * 90e9 * t)

    assert measure.frequency(t, v, 0, 20e-9) == pytest.approx(F0, rel=1e-4)


def test_too_few_cycles_raise():
    t = jittered_time(20e-9)
    v = AMPLITUDE * np.sin(2 * np.pi * F0 * t)

    with pytest.raises(ValueError, match="cycles"):
        measure.amplitude(t, v, 10e-9, 10.8e-9)
    with pytest.raises(ValueError, match="cycles"):
        measure.frequency(t, np.zeros_like(t), 0, 20e-9)


def test_window_past_the_record_raises():
    t = jittered_time(20e-9)
    v = AMPLITUDE * np.sin(2 * np.pi * F0 * t)

    with pytest.raises(ValueError, match="not inside"):
        measure.amplitude(t, v, 10e-9, 30e-9)


def test_require_span():
    t = np.linspace(0, 1.2e-6, 1001)

    measure.require_span(t, 1.2e-6, 1e-12)
    with pytest.raises(ValueError, match="truncated"):
        measure.require_span(t, 1.8e-6, 1e-12)
    with pytest.raises(ValueError):
        measure.require_span([], 1e-6, 1e-12)


def test_resample_is_uniform_and_exact_on_a_line():
    t = jittered_time(1e-9)
    grid, values = measure.resample(t, 3.0 * t / 1e-9 + 0.5, 1e-12)

    assert np.allclose(np.diff(grid), 1e-12)
    assert grid[0] == t[0] and grid[-1] <= t[-1]
    assert np.allclose(values, 3.0 * grid / 1e-9 + 0.5)
    with pytest.raises(ValueError):
        measure.resample(t, t, 0.0)


# ENVELOPE AND SETTLING

def test_envelope_follows_a_ramp():
    t = jittered_time(100e-9)
    level = 0.1 + 0.2 * t / 100e-9
    centres, amplitudes = measure.envelope(t, level * np.sin(2 * np.pi * F0 * t), 1 / F0)

    assert len(centres) == math.floor(100e-9 * F0)
    assert np.allclose(amplitudes, 0.1 + 0.2 * centres / 100e-9, rtol=5e-3)


def rising_start(t, t_enable, target, tau):
    growth = np.where(t > t_enable, 1 - np.exp(-(t - t_enable) / tau), 0.0)
    return target * growth * np.sin(2 * np.pi * F0 * t)


def test_settle_time_of_a_rising_envelope():
    t_enable, target = 0.1e-6, 0.4
    tau = 0.8e-6 / math.log(1 / 0.15)
    t = jittered_time(1.5e-6, low=1e-12, high=3e-12)
    v = rising_start(t, t_enable, target, tau)

    assert measure.settle_time(t, v, t_enable, target, 0.15) == pytest.approx(0.8e-6, abs=2e-9)


def test_settle_time_of_an_overshoot():
    t_enable, target = 0.2e-6, 0.4
    tau = 0.6e-6 / math.log(0.5 / 0.15)
    t = jittered_time(1.5e-6, low=1e-12, high=3e-12)
    level = target * (1 + 0.5 * np.exp(-np.clip(t - t_enable, 0, None) / tau))
    v = level * np.sin(2 * np.pi * F0 * t)

    assert measure.settle_time(t, v, t_enable, target, 0.15) == pytest.approx(0.6e-6, abs=2e-9)


def test_settle_time_in_band_from_the_start():
    t = jittered_time(0.5e-6, low=1e-12, high=3e-12)
    v = 0.41 * np.sin(2 * np.pi * F0 * t)

    assert measure.settle_time(t, v, 0.1e-6, 0.4, 0.15) == 0.0


@pytest.mark.parametrize("final", [0.30, 0.50])
def test_settle_time_outside_the_band_at_the_end(final):
    t = jittered_time(1.5e-6, low=1e-12, high=3e-12)
    v = rising_start(t, 0.1e-6, final, 0.1e-6)

    assert measure.settle_time(t, v, 0.1e-6, 0.4, 0.15) == math.inf


def test_settle_time_of_a_dead_oscillator():
    t = jittered_time(1.0e-6, low=1e-12, high=3e-12)
    v = 0.4 * np.exp(-t / 50e-9) * np.sin(2 * np.pi * F0 * t)

    assert measure.settle_time(t, v, 0.1e-6, 0.4, 0.15, period=1 / F0) == math.inf


# SPURS

RECORD = (1.0e-6, 1.3e-6)


@pytest.fixture(scope="module")
def spur_time():
    return jittered_time(1.3e-6, seed=3)


@pytest.mark.parametrize("tone", [F0 + 40e6, F0 - 40e6, 40e6, F0 + 41.7e6, 2 * F0 + 40e6])
def test_spur_at_minus_50_dbc(spur_time, tone):
    v = carrier(spur_time, [(-50, tone)])
    level, where = measure.largest_spur_dbc(spur_time, v, *RECORD)

    assert level == pytest.approx(-50, abs=0.5)
    assert where == pytest.approx(tone, abs=3.4e6)


@pytest.mark.parametrize("level", [-45, -55])
def test_spur_level_is_read_within_1_db(spur_time, level):
    v = carrier(spur_time, [(level, F0 + 80e6)])

    assert measure.largest_spur_dbc(spur_time, v, *RECORD)[0] == pytest.approx(level, abs=1)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_of_two_spurs_wins(spur_time, order):
    tones = [(-45, F0 - 40e6), (-55, F0 + 120e6)][::order]
    level, where = measure.largest_spur_dbc(spur_time, carrier(spur_time, tones), *RECORD)

    assert level == pytest.approx(-45, abs=1)
    assert where == pytest.approx(F0 - 40e6, abs=3.4e6)


def test_given_carrier_frequency_is_used(spur_time):
    v = carrier(spur_time, [(-50, F0 + 40e6)])

    assert measure.largest_spur_dbc(spur_time, v, *RECORD, f0=F0)[0] == pytest.approx(-50, abs=0.5)


def test_no_spur_gives_the_floor():
    t = np.arange(0, 1.3e-6 + 0.5e-12, 1e-12)
    level, where = measure.largest_spur_dbc(t, carrier(t), *RECORD)

    assert level == measure.SPUR_FLOOR_DBC
    assert math.isnan(where)


# WORST CASE

@pytest.mark.parametrize("values", [[-52.0, -47.0, -60.0], [-60.0, -47.0, -52.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "max") == -47.0
    assert measure.worst(values, "min") == -60.0


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst([], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0, math.nan], "min")
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], "largest")


# WRDATA FILES

def test_hand_written_layouts_agree():
    t_single, single = measure.read_wrdata(CASES / "wrdata_single.txt", ["v(outp)", "V(OUTN)"])
    t_pairs, pairs = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["v(outp)", "V(OUTN)"])

    assert np.array_equal(t_single, [0, 10e-12, 25e-12, 40e-12, 60e-12])
    assert np.array_equal(t_single, t_pairs)
    assert np.array_equal(single["v(outp)"], [1.80, 1.83, 1.87, 1.91, 1.95])
    assert np.array_equal(single["V(OUTN)"], pairs["V(OUTN)"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty"),
    ("wrdata_header_only.txt", "fewer than two"),
    ("wrdata_no_names.txt", "no vector names"),
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_ragged.txt", "fields"),
    ("wrdata_decreasing.txt", "not strictly increasing"),
    ("wrdata_missing.txt", "cannot read"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(outp)"])


def test_missing_vector_raises():
    with pytest.raises(ValueError, match="no vector"):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(outp)", "v(tankp)"])


DECK = """wrdata format check
vsine a 0 sin(0 0.2 2.44g) ac 1
rfilter a b 1k
cfilter b 0 0.1p
.control
set wr_vecnames
set wr_singlescale
tran 2p 5n
wrdata single.txt v(a) v(b)
unset wr_singlescale
wrdata pairs.txt v(a) v(b)
ac dec 10 1meg 10g
set wr_singlescale
wrdata ac.txt v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / "check.sp").write_text(DECK)
    assert shutil.which("ngspice"), "ngspice is needed to write the wrdata files"
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder


def test_ngspice_transient_in_both_layouts(ngspice_output):
    t, single = measure.read_wrdata(ngspice_output / "single.txt", ["v(a)", "v(b)"])
    t_pairs, pairs = measure.read_wrdata(ngspice_output / "pairs.txt", ["v(b)", "v(a)"])

    measure.require_span(t, 5e-9, 1e-13)
    assert np.array_equal(t, t_pairs)
    assert np.array_equal(single["v(b)"], pairs["v(b)"])
    assert np.allclose(single["v(a)"], 0.2 * np.sin(2 * np.pi * F0 * t), atol=1e-6)
    assert measure.amplitude(t, single["v(a)"], 1e-9, 5e-9) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(ValueError, match="truncated"):
        measure.require_span(t, 6e-9, 1e-13)


def test_ngspice_ac_is_complex(ngspice_output):
    freq, vectors = measure.read_wrdata(ngspice_output / "ac.txt", ["v(b)"])
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 0.1e-12)

    assert np.iscomplexobj(vectors["v(b)"])
    assert np.allclose(vectors["v(b)"], expected, rtol=1e-5)


def test_ngspice_file_cut_short_raises(ngspice_output, tmp_path):
    lines = (ngspice_output / "single.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:200]) + "\n" + lines[200][:30] + "\n")

    with pytest.raises(ValueError, match="fields"):
        measure.read_wrdata(cut, ["v(a)"])


def test_mean_weights_uneven_steps():
    # 1 uA for 90 ns, then 11 uA, on a coarse then fine grid
    time = np.array([0, 90, 91, 92, 95, 100]) * 1e-9
    current = np.array([1, 1, 11, 11, 11, 11]) * 1e-6
    assert measure.mean(time, current, 91e-9, 100e-9) == pytest.approx(11e-6)
    assert measure.mean(time, current, 0, 100e-9) == pytest.approx((90 * 1 + 1 * 6 + 9 * 11) / 100 * 1e-6)


def test_mean_refuses_a_window_without_points():
    time = np.array([0, 10, 20]) * 1e-9
    with pytest.raises(ValueError):
        measure.mean(time, np.zeros(3), 11e-9, 19e-9)

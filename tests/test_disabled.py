import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "disabled", pathlib.Path(__file__).resolve().parent.parent / "benches" / "disabled.py")
disabled = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(disabled)


def test_mean_weights_uneven_steps():
    # 1 uA for 90 ns, then 11 uA for 10 ns on a coarse then fine grid
    time = np.array([0, 90, 91, 92, 95, 100]) * 1e-9
    current = np.array([1, 1, 11, 11, 11, 11]) * 1e-6
    assert disabled.mean(time, current, (91e-9, 101e-9)) == pytest.approx(11e-6)
    whole = disabled.mean(time, current, (0, 101e-9))
    assert whole == pytest.approx((90 * 1 + 1 * 6 + 9 * 11) / 100 * 1e-6)


def test_mean_refuses_a_window_without_points():
    time = np.array([0, 10, 20]) * 1e-9
    with pytest.raises(ValueError):
        disabled.mean(time, np.zeros(3), (11e-9, 19e-9))


def test_extreme_refuses_an_empty_window():
    time = np.array([0, 10, 20]) * 1e-9
    with pytest.raises(ValueError):
        disabled.extreme(np.ones(3), time, (11e-9, 19e-9), np.min)
    assert disabled.extreme(np.array([3.0, 1.0, 2.0]), time, (0, 20e-9), np.min) == 1.0

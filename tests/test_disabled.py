import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "disabled", pathlib.Path(__file__).resolve().parent.parent / "benches" / "disabled.py")
disabled = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(disabled)


def test_extreme_refuses_an_empty_window():
    time = np.array([0, 10, 20]) * 1e-9
    with pytest.raises(ValueError):
        disabled.extreme(np.ones(3), time, (11e-9, 19e-9), np.min)
    assert disabled.extreme(np.array([3.0, 1.0, 2.0]), time, (0, 20e-9), np.min) == 1.0

import numpy as np
import pytest

from yerva import loop

GRID = np.logspace(7, 15, 8 * 300 + 1)
INDUCTANCE = 2e-9
CAPACITANCE = 2e-12
RESISTANCE = 3.5


def tank_determinant(freq, conductance):
    """1 - T for a negative conductance with capacitance across a lossy coil."""
    s = 2j * np.pi * freq
    admittance = -conductance + s * CAPACITANCE
    impedance = RESISTANCE + s * INDUCTANCE
    return 1.0 + admittance * impedance


def test_oscillating_tank_has_one_pair():
    assert loop.natural_pairs(GRID, tank_determinant(GRID, 5e-3)) == 1


def test_damped_tank_has_none():
    assert loop.natural_pairs(GRID, tank_determinant(GRID, 2e-3)) == 0


def test_two_modes_add_up():
    both = tank_determinant(GRID, 5e-3) * tank_determinant(GRID, 6e-3)
    one = tank_determinant(GRID, 5e-3) * tank_determinant(GRID, 1e-3)
    assert loop.natural_pairs(GRID, both) == 2
    assert loop.natural_pairs(GRID, one) == 1


def test_loop_matrix_of_two_equal_sides():
    s = 2j * np.pi * GRID
    admittance = (-5e-3 + s * CAPACITANCE)[:, None, None] * np.eye(2)
    impedance = (RESISTANCE + s * INDUCTANCE)[:, None, None] * np.eye(2)
    gain, differential, common = loop.loop_gain(admittance, impedance)
    assert loop.natural_pairs(GRID, loop.determinant(gain)) == 2
    assert loop.natural_pairs(GRID, loop.determinant(differential)) == 1


def test_real_root_is_refused():
    grid = np.logspace(5, 15, 10 * 300 + 1)
    with pytest.raises(ValueError, match="odd"):
        loop.natural_pairs(grid, tank_determinant(grid, 0.5))


def test_sweep_short_of_the_asymptote_is_refused():
    short = GRID[GRID <= 3e9]
    with pytest.raises(ValueError):
        loop.natural_pairs(short, tank_determinant(short, 5e-3))


def test_coarse_sweep_is_refused():
    coarse = np.logspace(7, 15, 8 * 20 + 1)
    with pytest.raises(ValueError, match="coarse"):
        loop.natural_pairs(coarse, tank_determinant(coarse, 5e-3))


def test_margin_is_conductance_ratio():
    s = 2j * np.pi * 2.44e9
    coil_admittance = 1 / 504.0 + 1 / (s * 4e-9)
    chip_admittance = -1.5 / 504.0 + s * 1e-12
    admittance = np.array([[chip_admittance, -chip_admittance], [-chip_admittance, chip_admittance]]) / 2
    admittance = admittance + 1e-6 * np.eye(2)
    coil = np.array([[coil_admittance, -coil_admittance], [-coil_admittance, coil_admittance]]) / 2
    coil = coil + 1e-6 * np.eye(2)
    margin = loop.margin(admittance, np.linalg.inv(coil))
    assert margin == pytest.approx(1.5, rel=2e-3)


def test_phase_that_does_not_close_is_refused():
    turned = tank_determinant(GRID, 5e-3) * np.exp(1j * np.linspace(0, 1.0, GRID.size))
    with pytest.raises(ValueError, match="integer"):
        loop.natural_pairs(GRID, turned)

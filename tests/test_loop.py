import pathlib

import numpy as np
import pytest

from yerva import fixture, loop

GRID = np.logspace(7, 15, 8 * 300 + 1)
INDUCTANCE = 2e-9
CAPACITANCE = 2e-12
RESISTANCE = 3.5
THRESHOLD = RESISTANCE * CAPACITANCE / INDUCTANCE   # 3.5 mS starts the tank
STABLE = 0.01                                       # decay of an opened part that rings down


def tank_determinant(freq, conductance, capacitance=CAPACITANCE):
    """1 - T for a negative conductance with capacitance across a lossy coil."""
    s = 2j * np.pi * freq
    admittance = -conductance + s * capacitance
    impedance = RESISTANCE + s * INDUCTANCE
    return 1.0 + admittance * impedance


def tank_roots(conductance, capacitance=CAPACITANCE):
    return np.roots([INDUCTANCE * capacitance, RESISTANCE * capacitance - conductance * INDUCTANCE,
                     1 - conductance * RESISTANCE])


def ring(time, root):
    return np.exp(root.real * time) * np.cos(root.imag * time)


def differential_pair(admittance):
    """2 x 2 matrix of a two-terminal admittance across the tank pins."""
    return np.array([[admittance, -admittance], [-admittance, admittance]]) / 2


def refine_until_decided(freq, evaluate, rounds=3):
    """The bench's refinement on a synthetic loop: more points where the phase steps."""
    for _ in range(rounds + 1):
        try:
            return loop.natural_pairs(freq, evaluate(freq), STABLE)
        except loop.Undecided:
            added = [np.linspace(*loop.interior(low, high), loop.REFINE_POINTS)
                     for low, high in loop.coarse_intervals(freq, evaluate(freq))]
            if not added:
                raise
            freq = np.sort(np.concatenate([freq, *added]))
    return loop.natural_pairs(freq, evaluate(freq), STABLE)


# COUNT

def test_oscillating_tank_has_one_pair():
    assert loop.natural_pairs(GRID, tank_determinant(GRID, 5e-3), STABLE) == 1


def test_damped_tank_has_none():
    assert loop.natural_pairs(GRID, tank_determinant(GRID, 2e-3), STABLE) == 0


def test_two_modes_add_up():
    both = tank_determinant(GRID, 5e-3) * tank_determinant(GRID, 6e-3)
    one = tank_determinant(GRID, 5e-3) * tank_determinant(GRID, 1e-3)
    assert loop.natural_pairs(GRID, both, STABLE) == 2
    assert loop.natural_pairs(GRID, one, STABLE) == 1


def test_loop_matrix_of_two_equal_sides():
    s = 2j * np.pi * GRID
    admittance = (-5e-3 + s * CAPACITANCE)[:, None, None] * np.eye(2)
    impedance = (RESISTANCE + s * INDUCTANCE)[:, None, None] * np.eye(2)
    gain, differential, common = loop.loop_gain(admittance, impedance)
    assert loop.natural_pairs(GRID, loop.determinant(gain), STABLE) == 2
    assert loop.natural_pairs(GRID, loop.determinant(differential), STABLE) == 1


def test_real_root_is_refused():
    grid = np.logspace(5, 15, 10 * 300 + 1)
    with pytest.raises(ValueError, match="odd"):
        loop.natural_pairs(grid, tank_determinant(grid, 0.5), STABLE)


def test_sweep_short_of_the_asymptote_is_refused():
    short = GRID[GRID <= 3e9]
    with pytest.raises(ValueError):
        loop.natural_pairs(short, tank_determinant(short, 5e-3), STABLE)


def test_coarse_sweep_is_refused():
    coarse = np.logspace(7, 15, 8 * 20 + 1)
    with pytest.raises(ValueError, match="coarse"):
        loop.natural_pairs(coarse, tank_determinant(coarse, 5e-3), STABLE)


def test_phase_that_does_not_close_is_refused():
    turned = tank_determinant(GRID, 5e-3) * np.exp(1j * np.linspace(0, 1.0, GRID.size))
    with pytest.raises(ValueError, match="integer"):
        loop.natural_pairs(GRID, turned, STABLE)


# OPENED PARTS

def test_unstable_opened_part_is_refused():
    # Two right-half-plane pairs of zeros over one of poles: the encirclements alone read one pair.
    opened = 4.5e-3
    determinant = (tank_determinant(GRID, 5e-3, 1e-12) * tank_determinant(GRID, 6e-3, 3e-12)
                   / tank_determinant(GRID, opened))
    assert loop.encirclements(GRID, determinant) == 2

    root = tank_roots(opened)[0]
    assert root.real > 0
    time = np.arange(0, loop.HOLD_STOP, 5e-12)
    opened_decay = loop.decay(time, ring(time, root), 0.0)
    assert opened_decay > 1
    with pytest.raises(ValueError, match="does not decay"):
        loop.natural_pairs(GRID, determinant, opened_decay)


def test_stable_opened_part_is_accepted():
    opened = 2e-3
    determinant = (tank_determinant(GRID, 5e-3, 1e-12) * tank_determinant(GRID, 6e-3, 3e-12)
                   / tank_determinant(GRID, opened))
    time = np.arange(0, loop.HOLD_STOP, 5e-12)
    opened_decay = loop.decay(time, ring(time, tank_roots(opened)[0]), 0.0)
    assert opened_decay < 1
    assert loop.natural_pairs(GRID, determinant, opened_decay) == 2


def test_negative_count_is_refused():
    determinant = tank_determinant(GRID, 1e-3) / tank_determinant(GRID, 8e-3, 3e-12)
    with pytest.raises(ValueError, match="counterclockwise"):
        loop.natural_pairs(GRID, determinant, STABLE)


# REFINEMENT

@pytest.mark.parametrize("conductance, pairs", [(THRESHOLD * 1.0003, 1), (THRESHOLD * 0.9997, 0)])
def test_pair_near_the_axis_is_decided_on_a_finer_grid(conductance, pairs):
    with pytest.raises(loop.Undecided, match="coarse"):
        loop.natural_pairs(GRID, tank_determinant(GRID, conductance), STABLE)
    assert refine_until_decided(GRID, lambda freq: tank_determinant(freq, conductance)) == pairs


def test_pair_on_the_axis_stays_undecided():
    determinant = tank_determinant(GRID, THRESHOLD)
    with pytest.raises(loop.Undecided):
        refine_until_decided(GRID, lambda freq: tank_determinant(freq, THRESHOLD))
    assert loop.coarse_intervals(GRID, determinant)


def test_refined_sweep_lies_inside_its_interval():
    kind, points, first, last = loop.refined_sweep(2.0e9, 2.1e9, 9).split()
    assert (kind, int(points)) == ("lin", 9)
    assert float(first) == pytest.approx(2.01e9)
    assert float(last) == pytest.approx(2.09e9)


# KICK DECAY

def test_decay_of_a_ringing_mode():
    time = np.arange(0, 10e-9, 5e-12)
    rate = 1 / 3e-9
    signal = ring(time, complex(-rate, 2 * np.pi * 2.7e9))
    expected = np.exp(-rate * (8e-9 - 0.5e-9))
    assert loop.decay(time, signal, 0.0, early=(0.5e-9, 1.5e-9), late=2e-9) == pytest.approx(expected, rel=0.05)
    growing = ring(time, complex(rate, 2 * np.pi * 2.7e9))
    assert loop.decay(time, growing, 0.0, early=(0.5e-9, 1.5e-9), late=2e-9) > 1


def test_decay_refuses_a_short_or_empty_record():
    time = np.arange(0, 2e-9, 5e-12)
    with pytest.raises(ValueError, match="too short"):
        loop.decay(time, np.sin(time * 1e10), 0.0)
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(ValueError, match="nothing"):
        loop.decay(time, np.zeros_like(time), 0.0)
    with pytest.raises(ValueError, match="not finite"):
        loop.decay(time, np.full_like(time, np.nan), 0.0)


# MARGIN

def test_margin_is_conductance_ratio():
    s = 2j * np.pi * 2.44e9
    coil_admittance = 1 / 504.0 + 1 / (s * 4e-9)
    chip_admittance = -1.5 / 504.0 + s * 1e-12
    admittance = differential_pair(chip_admittance) + 1e-6 * np.eye(2)
    coil = differential_pair(coil_admittance) + 1e-6 * np.eye(2)
    margin = loop.margin(admittance, admittance, np.linalg.inv(coil))
    assert margin == pytest.approx(1.5, rel=2e-3)


def test_margin_counts_the_loads_as_loss():
    s = 2j * np.pi * 2.44e9
    coil = 1 / 490.0
    loads = coil / 10
    active = 1.6 * (coil + loads)
    core = differential_pair(-active + s * 0.9e-12)
    ip = core + differential_pair(loads + s * 0.2e-12)
    impedance = np.linalg.inv(differential_pair(coil + 1 / (s * 4e-9)) + 1e-6 * np.eye(2))
    assert loop.margin(core, ip, impedance) == pytest.approx(1.6, rel=2e-3)
    # The net form, (G_a - G_l) / G_c, reads 1.66 on the same tank.
    assert loop.net_margin(ip, impedance) == pytest.approx(1.6 * 1.1 - 0.1, rel=2e-3)
    assert loop.net_margin(ip, impedance) > 1.03 * loop.margin(core, ip, impedance)


def test_margin_refuses_a_tank_without_loss():
    s = 2j * np.pi * 2.44e9
    core = differential_pair(-3e-3 + s * 1e-12)
    ip = core + differential_pair(-3e-3)
    impedance = np.linalg.inv(differential_pair(1 / 490.0 + 1 / (s * 4e-9)) + 1e-6 * np.eye(2))
    with pytest.raises(ValueError, match="loss"):
        loop.margin(core, ip, impedance)


# SENSE COPY

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def kit_lines(lines):
    return [line.split()[0] for line in lines if "sky130_fd_pr__" in line]


def test_sense_copy_of_the_flat_core_keeps_the_kit_devices_in_order(tmp_path):
    netlist = CASES / "core_flat.spice"
    copy = fixture.sense_copy(tmp_path, netlist)
    sensed = copy.read_text().splitlines()
    core = netlist.read_text().splitlines()
    original = (fixture.ROOT / "cells" / "yerva_vco.spice").read_text().splitlines()
    assert kit_lines(sensed) == kit_lines(core) + kit_lines(original)
    assert "VSENP TANKP TANKP_CORE 0" in sensed
    assert "VSENN TANKN TANKN_CORE 0" in sensed
    assert next(line for line in sensed if line.startswith("XCORE")).split()[-1] == "yerva_core_sense"


def test_sense_copy_of_the_flat_core_leaves_the_bank_outside(tmp_path):
    sensed = {line.split()[0]: line.split() for line in
              fixture.sense_copy(tmp_path, CASES / "core_flat.spice").read_text().splitlines() if line[:1] in ("X", "C")}
    assert sensed["XPAIR_XM1P"][1] == "TANKP_CORE"
    assert sensed["XPAIR_XM1N"][1] == "TANKN_CORE"
    assert sensed["X22"][1] == "TANKP_CORE"                  # C1
    assert sensed["Cw2"][1:3] == ["TANKN_CORE", "TANKP_CORE"]
    assert sensed["Cw3"][1] == "TANKP_CORE"
    assert sensed["X721"][1] == "TANKP"                      # bank plate
    assert sensed["X813"][1] == "TANKN"
    assert sensed["Cw4"][1] == "TANKP"                       # strap over a bank node


def test_sense_copy_of_the_schematic_core_senses_the_pair_instance(tmp_path):
    netlist = fixture.ROOT / "cells" / "yerva_core.spice"
    sensed = fixture.sense_copy(tmp_path, netlist).read_text().splitlines()
    pair = next(line for line in sensed if line.startswith("XPAIR"))
    bank = next(line for line in sensed if line.startswith("XBANK"))
    assert pair.split()[1:3] == ["TANKP_CORE", "TANKN_CORE"]
    assert bank.split()[1:3] == ["TANKP", "TANKN"]


def test_sense_copy_refuses_a_core_without_the_pair(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt yerva_core TANKP TANKN VSS\nC1 TANKP VSS 1f\n.ends yerva_core\n")
    with pytest.raises(fixture.SimulationError, match="pair"):
        fixture.sense_copy(tmp_path, netlist)
    netlist.write_text(".subckt yerva_core TANKP TANKN VSS\nC1 TANKP VSS 1f\n")
    with pytest.raises(fixture.SimulationError, match="yerva_core"):
        fixture.sense_copy(tmp_path, netlist)


def test_core_node_follows_the_netlist():
    assert fixture.core_node(CASES / "core_flat.spice", "xpair", "vg") == "xip.xcore.xpair_vg"
    assert fixture.core_node(fixture.ROOT / "cells" / "yerva_core.spice", "xtail", "xp") == "xip.xcore.xtail.xp"


# CORE ALONE

def core_deck_text(tmp_path, monkeypatch, netlist):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = [(15, 4, [("dec 300 10meg 1000t", "code15_r0")], "held15")]
    return loop.core_deck(fixture.corner(), 1.8, runs)


@pytest.mark.parametrize("netlist", [CASES / "core_flat.spice", fixture.ROOT / "cells" / "yerva_core.spice"])
def test_core_deck_holds_the_core_and_coil_alone(tmp_path, monkeypatch, netlist):
    text = core_deck_text(tmp_path, monkeypatch, netlist)
    lines = text.splitlines()
    lowered = text.lower()
    for block in ("yerva_vco", "yerva_peak_detector", "yerva_comparator", "yerva_buffer", "yerva_drivers",
                  "yerva_cal_logic", "yerva_mixer_lo"):
        assert block not in lowered
    assert "VSENP TANKP TANKP_CORE 0" in lines
    assert "VSENN TANKN TANKN_CORE 0" in lines
    assert "VAP coilp tankp DC 0 AC 0" in lines
    assert "VAN coiln tankn DC 0 AC 0" in lines
    assert "XL coilp coiln vdd vss yerva_coil" in lines
    assert "XPKG vsup 0 vdd vss yerva_package" in lines
    core = next(line for line in lines if line.startswith("XCORE"))
    assert core.split()[-1] == "yerva_core_sense"
    assert "let apr = real(v.xcore.vsenp#branch)" in lines
    assert "alter vtailon dc = 1.8" in lines


def test_core_deck_takes_the_top_level_bias_and_decoupling(tmp_path, monkeypatch):
    lines = core_deck_text(tmp_path, monkeypatch, CASES / "core_flat.spice").splitlines()
    names = {line.split()[0]: line for line in lines if line.split()}
    assert names["XMREF"].split()[1:5] == ["IBIAS", "IBIAS", "VSS", "VSS"]
    assert "w=32 l=8 nf=4" in names["XMREF"]
    assert names["XCREF"].endswith("w=30 l=30")
    assert {"XDCM1", "XDCM2", "XDCG"} <= set(names)
    assert "IIB ibsup ibias 10u" in lines
    for name in ("TAILON", "D0", "D3", "B0", "B2"):
        assert names[f"R{name}"].split()[1:] == [f"s{name.lower()}", name.lower(), "200"]

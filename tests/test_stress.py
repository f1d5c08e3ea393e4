import numpy as np
import pytest

from yerva import stress

LEAF = """.subckt leaf A B VDD VSS
XN A B MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ nf=1
XP MID B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15   ; pull-up
XC A VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends leaf
"""
TOP = """.subckt top VDD VSS IN OUT
XL OUT IN VDD VSS leaf
.ends top
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_devices_are_found_with_their_nets(tmp_path):
    found = stress.devices(write(tmp_path, "leaf.spice", LEAF), write(tmp_path, "top.spice", TOP), "xip")
    by_name = {device["name"]: device for device in found}
    assert set(by_name) == {"xip.xl.xn", "xip.xl.xp"}
    assert by_name["xip.xl.xn"]["d"] == "out"
    assert by_name["xip.xl.xn"]["s"] == "xip.xl.mid"
    assert by_name["xip.xl.xp"]["pmos"]
    assert stress.nodes(found) == ["in", "out", "vdd", "vss", "xip.xl.mid"]


def test_worst_picks_the_largest_pair_in_either_order(tmp_path):
    found = stress.devices(write(tmp_path, "leaf.spice", LEAF), write(tmp_path, "top.spice", TOP), "xip")
    base = {"in": np.array([0.0, 1.8]), "out": np.array([1.0, 1.0]), "vdd": np.array([1.8, 1.8]),
            "vss": np.zeros(2), "xip.xl.mid": np.array([0.2, -0.6])}
    volts, name, pair = stress.worst(found, base)["leaf"]
    assert volts == pytest.approx(2.4)     # gate at 1.8 V over a source at -0.6 V
    assert (name, pair) == ("xip.xl.xn", "Vgs")
    swapped = dict(base, out=np.array([-2.5, 0.0]))
    volts, name, pair = stress.worst(found, swapped)["leaf"]
    assert volts == pytest.approx(2.7)
    assert (name, pair) == ("xip.xl.xn", "Vds")


def test_missing_node_fails(tmp_path):
    found = stress.devices(write(tmp_path, "leaf.spice", LEAF), write(tmp_path, "top.spice", TOP), "xip")
    with pytest.raises(KeyError):
        stress.worst(found, {"in": np.zeros(2)})


def test_unknown_subcircuit_fails(tmp_path):
    leaf = LEAF.replace("sky130_fd_pr__cap_mim_m3_1", "nokit_cap")
    with pytest.raises(ValueError, match="unknown subcircuit"):
        stress.devices(write(tmp_path, "leaf.spice", leaf), write(tmp_path, "top.spice", TOP), "xip")


def test_wrong_port_count_fails(tmp_path):
    top = TOP.replace("XL OUT IN VDD VSS leaf", "XL OUT IN VDD leaf")
    with pytest.raises(ValueError, match="ports"):
        stress.devices(write(tmp_path, "leaf.spice", LEAF), write(tmp_path, "top.spice", top), "xip")

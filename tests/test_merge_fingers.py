import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", PATH)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = """* test cell
.subckt cell D G S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.5 as=2 pd=10 ps=12
X2 S G D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=3 as=1 pd=14 ps=9
X3 D G S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1 as=1 pd=8 ps=8
C0 D S 2.5f
.ends cell
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_flipped_junctions():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert set(merged) == {"X1", "X3"}
    fields = dict(field.split("=") for field in merged["X1"][6:])
    assert merged["X1"][1:5] == ["D", "G", "S", "VSS"]
    assert float(fields["w"]) == 10 and int(fields["nf"]) == 2
    assert float(fields["ad"]) == pytest.approx(1.5 + 1)     # X2's source is on D
    assert float(fields["as"]) == pytest.approx(2 + 3)
    assert float(fields["pd"]) == pytest.approx(10 + 9)


def test_other_lengths_and_capacitors_are_kept():
    text = merge_fingers.merge(EXTRACTED)
    assert "C0 D S 2.5f" in text
    assert int(dict(field.split("=") for field in devices(text)["X3"][6:])["nf"]) == 1


def test_schematic_name_and_terminal_order_are_taken():
    schematic = ".subckt cell D G S VSS\nXM1 S G D VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2\n.ends cell\n"
    merged = devices(merge_fingers.merge(EXTRACTED, merge_fingers.schematic_names(schematic)))
    assert merged["XM1"][1:5] == ["S", "G", "D", "VSS"]
    fields = dict(field.split("=") for field in merged["XM1"][6:])
    assert float(fields["ad"]) == pytest.approx(2 + 3)        # now the junctions on S


def test_garbled_line_fails():
    with pytest.raises(merge_fingers.ParseError):
        merge_fingers.merge(EXTRACTED.replace("C0 D S 2.5f", "C0 D S twofemto"))
    with pytest.raises(merge_fingers.ParseError):
        merge_fingers.merge(EXTRACTED.replace("ad=1.5", "ad=1.5 xyz=3"))


# HIERARCHICAL SCHEMATIC

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_flat_extraction_takes_the_leaf_names_and_drains():
    schematic = (CASES / "merge_core_schematic.spice").read_text()
    leaves = (CASES / "merge_core_leaves.spice").read_text()
    names = merge_fingers.schematic_names(schematic, leaves)
    merged = devices(merge_fingers.merge((CASES / "merge_core_extracted.spice").read_text(), names))
    assert set(merged) == {"XPAIR_XM1P", "XPAIR_XM1N", "XPAIR_XMB", "XLOAD_XS"}
    assert merged["XPAIR_XM1P"][1:5] == ["TANKP", "xpair_g", "sp", "VSS"]
    assert merged["XPAIR_XM1N"][1:5] == ["sn", "xpair_g", "TANKN", "VSS"]     # the schematic's drain
    assert merged["XLOAD_XS"][1:5] == ["TANKP", "VSS", "TANKN", "VSS"]
    assert int(dict(field.split("=") for field in merged["XPAIR_XM1P"][6:])["nf"]) == 2


def test_leaf_nets_are_prefixed_and_ports_are_not():
    schematic = (CASES / "merge_core_schematic.spice").read_text()
    leaves = (CASES / "merge_core_leaves.spice").read_text()
    found = {device["name"]: device for device in merge_fingers.flat_mosfets(schematic, [leaves])}
    assert found["XPAIR_XMB"]["drain"] == "XPAIR_G" and found["XPAIR_XMB"]["gate"] == "NB"
    assert found["XPAIR_XM1P"]["source"] == "SP"


def test_hierarchy_with_a_wrong_pin_count_fails():
    schematic = (CASES / "merge_core_schematic.spice").read_text().replace("SN NB VSS pair", "NB VSS pair")
    with pytest.raises(merge_fingers.ParseError, match="ports"):
        merge_fingers.schematic_names(schematic, (CASES / "merge_core_leaves.spice").read_text())


def test_missing_ends_fails():
    leaves = (CASES / "merge_core_leaves.spice").read_text().replace(".ends load\n", "")
    with pytest.raises(merge_fingers.ParseError, match="ends"):
        merge_fingers.schematic_names((CASES / "merge_core_schematic.spice").read_text(), leaves)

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

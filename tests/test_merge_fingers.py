import importlib.util
import os
import pathlib
import subprocess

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


def fields_of(device):
    return dict(field.split("=") for field in device[6:])


def test_parallel_fingers_merge_with_flipped_junctions():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert set(merged) == {"X1", "X3"}
    fields = fields_of(merged["X1"])
    assert merged["X1"][1:5] == ["D", "G", "S", "VSS"]
    assert float(fields["w"]) == 5 and int(fields["m"]) == 2 and int(fields["mult"]) == 2
    assert "nf" not in fields
    assert float(fields["ad"]) == pytest.approx((1.5 + 1) / 2)     # X2's source is on D
    assert float(fields["as"]) == pytest.approx((2 + 3) / 2)
    assert float(fields["pd"]) == pytest.approx((10 + 9) / 2)


def test_other_lengths_and_capacitors_are_kept():
    text = merge_fingers.merge(EXTRACTED)
    assert "C0 D S 2.5f" in text
    assert "m" not in fields_of(devices(text)["X3"])


def test_other_widths_are_not_merged():
    text = merge_fingers.merge(EXTRACTED.replace("X2 S G D VSS sky130_fd_pr__nfet_01v8 w=5",
                                                 "X2 S G D VSS sky130_fd_pr__nfet_01v8 w=4"))
    merged = devices(text)
    assert set(merged) == {"X1", "X2", "X3"}
    assert float(fields_of(merged["X2"])["w"]) == 4


def test_fingers_of_two_widths_under_one_schematic_name_fail():
    schematic = ".subckt cell D G S VSS\nXM1 D G S VSS sky130_fd_pr__nfet_01v8 w=9 l=0.25 nf=2\n.ends cell\n"
    text = EXTRACTED.replace("X2 S G D VSS sky130_fd_pr__nfet_01v8 w=5", "X2 S G D VSS sky130_fd_pr__nfet_01v8 w=4")
    with pytest.raises(merge_fingers.ParseError, match="share"):
        merge_fingers.merge(text, merge_fingers.schematic_names(schematic))


def test_schematic_name_and_terminal_order_are_taken():
    schematic = ".subckt cell D G S VSS\nXM1 S G D VSS sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2\n.ends cell\n"
    merged = devices(merge_fingers.merge(EXTRACTED, merge_fingers.schematic_names(schematic)))
    assert merged["XM1"][1:5] == ["S", "G", "D", "VSS"]
    fields = fields_of(merged["XM1"])
    assert float(fields["ad"]) == pytest.approx((2 + 3) / 2)        # now the junctions on S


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
    assert int(fields_of(merged["XPAIR_XM1P"])["m"]) == 2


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


# THE MERGED DEVICE AGAINST ITS FINGERS IN NGSPICE
# The kit's models give each instance its own body resistors and take the instance's width in
# the corner threshold, so only a merge that keeps the finger and repeats it matches the fingers
# at 2.44 GHz and at a skewed corner.

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def drain_admittance(tmp_path, row, corner, temperature):
    header = "".join(f".include {KIT}/continuous/{name}.spice\n" for name in (
        f"parameters_fet_{corner}", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet"))
    deck = tmp_path / "row.sp"
    deck.write_text(f"""* merged fingers
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{header}.include {KIT}/corners/{corner}.spice
.temp {temperature}
{row}
VD d 0 dc 1.2 ac 1
VG g 0 0.9
X1 d g 0 0 row
.control
set num_threads=1
op
let idc = -i(vd)
echo "idc = $&idc"
ac lin 1 2.44e9 2.44e9
let yr = real(-i(vd))
let yi = imag(-i(vd))
echo "yr = $&yr"
echo "yi = $&yi"
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("idc", "yr", "yi"):
            values[name.strip()] = float(value)
    assert result.returncode == 0 and set(values) == {"idc", "yr", "yi"}, result.stdout[-2000:]
    return values


@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ff", -40), ("ss", 125)])
def test_merged_device_matches_its_fingers(tmp_path, corner, temperature):
    fingers = (CASES / "merge_fingers_row.spice").read_text()
    merged = merge_fingers.merge(fingers)
    assert len(devices(merged)) == 1
    drawn = drain_admittance(tmp_path, fingers, corner, temperature)
    simulated = drain_admittance(tmp_path, merged, corner, temperature)
    assert simulated["idc"] == pytest.approx(drawn["idc"], rel=1e-6)
    assert simulated["yi"] == pytest.approx(drawn["yi"], rel=1e-6)
    # Each end finger's unshared junction sits behind its own body resistors, whose loss goes
    # with the square of its capacitance, so the mean junction reads about 1e-4 low here.
    assert simulated["yr"] == pytest.approx(drawn["yr"], rel=1e-3)


def test_one_device_with_fingers_does_not_match_them(tmp_path):
    # The check above must be able to see the loss that a single device with nf adds.
    fingers = (CASES / "merge_fingers_row.spice").read_text()
    single = ("* one device with nf\n.subckt row D G S VSS\n"
              "X0 D G S VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03\n"
              ".ends row\n")
    drawn = drain_admittance(tmp_path, fingers, "ff", -40)
    simulated = drain_admittance(tmp_path, single, "ff", -40)
    assert abs(simulated["yr"] / drawn["yr"] - 1) > 0.01
    assert abs(simulated["idc"] / drawn["idc"] - 1) > 1e-3

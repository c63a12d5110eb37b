"""Known answers for merging the fingers of Magic's extraction."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* stand-in extraction
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.3p pd=2u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.5p pd=3u as=0p ps=0 w=2u l=0.13u pre_layout=0
X2 A B VSS VSS sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 A B VSS rppd l=0.5u w=20u b=0
X4 B A VSS rppd l=0.5u w=30u b=0
X5 A VSS cap_cmim l=5u w=5u
Cw0 A VSS 1.5e-15
.ends
"""


def devices(lines):
    return {line.split()[0]: line for line in lines if line[:1] == "X"}


def test_fingers_with_swapped_diffusions_merge():
    merged = devices(merge_fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X3", "X5"}
    assert "w=4u" in merged["X0"] and "ng=2" in merged["X0"]
    # X1's source is net A, X0's drain: so ad gathers 0.3p + 0p, as gathers 0.2p + 0.5p
    assert "ad=0.3p" in merged["X0"] and "as=0.7p" in merged["X0"]
    assert "pd=2u" in merged["X0"] and "ps=4u" in merged["X0"]


def test_other_gate_stays_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert "ng=1" in merged["X2"] and "w=2u" in merged["X2"]


def test_resistor_parts_merge_in_either_order():
    merged = devices(merge_fingers.merge(NETLIST))
    assert "w=50u" in merged["X3"]
    reversed_parts = NETLIST.replace("X3 A B VSS rppd l=0.5u w=20u", "X3 B A VSS rppd l=0.5u w=20u")
    assert "w=50u" in devices(merge_fingers.merge(reversed_parts))["X3"]


def test_capacitors_kept():
    lines = merge_fingers.merge(NETLIST)
    assert "Cw0 A VSS 1.5e-15" in lines and "X5 A VSS cap_cmim l=5u w=5u" in lines


def test_garbled_inputs_fail():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace(".ends", ""))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("ad=0.5p", "ad=0.5q"))
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(NETLIST.replace("X2 A B VSS VSS sg13_lv_nmos", "X2 A B VSS sg13_lv_nmos"))


def test_merged_netlist_merges_to_itself():
    once = merge_fingers.merge(NETLIST)
    twice = merge_fingers.merge("\n".join(once))
    assert devices(twice) == devices(once)


CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "by_finger_extracted.spice").read_text()
SCHEMATIC = (CASES / "by_finger_schematic.sp").read_text()


def test_named_device_stays_single_fingers():
    lines = merge_fingers.merge(EXTRACTED, ["XS1.XSW"], SCHEMATIC)
    merged = devices(lines)
    # XS1.XSW is gate xs1_gate with A and VSS: two 2 um fingers, X3 turned round, so A carries
    # 0.4p + 0.4p and 2.4u + 2.4u, VSS 0.6p + 0.2p and 4u + 1u, shared by the two
    assert "X2 A xs1_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.4p as=0.4p pd=2.4u ps=2.5u pre_layout=0" in lines
    assert "X3" not in merged
    assert "w=4u" in merged["X0"] and "ng=2" in merged["X0"]
    assert "w=4u" in merged["X4"] and "ng=2" in merged["X4"] and "X5" not in merged


def test_device_at_the_top_by_its_own_name():
    merged = devices(merge_fingers.merge(EXTRACTED, ["XM0"], SCHEMATIC))
    # A carries 0.3p and 2u, B 0.2p + 0.5p and 1u + 3u, over two fingers
    assert "X1" not in merged
    assert merged["X0"] == "X0 A G B VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.15p as=0.35p pd=1u ps=2u pre_layout=0"
    assert "ng=2" in merged["X2"] and "ng=2" in merged["X4"]


def test_flattened_nets():
    flat = {device[0]: device for device in merge_fingers.schematic_devices(SCHEMATIC, "cell")}
    assert flat["XS2.XSW"][1:6] == ("sg13_lv_nmos", "b", "xs2_gate", "vss", "vss")
    assert flat["XM0"][-1] == 2


def test_unknown_or_ambiguous_name_fails():
    with pytest.raises(merge_fingers.MergeError, match="0 MOS"):
        merge_fingers.merge(EXTRACTED, ["XFOO"], SCHEMATIC)
    with pytest.raises(merge_fingers.MergeError, match="2 MOS"):
        merge_fingers.merge(EXTRACTED, ["XSW"], SCHEMATIC)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(EXTRACTED, ["XM0"], None)


def test_finger_count_must_agree():
    with pytest.raises(merge_fingers.MergeError, match="fingers"):
        merge_fingers.merge(EXTRACTED, ["XS1.XSW"], SCHEMATIC.replace("ng=2\n.ends\n", "ng=3\n.ends\n"))
    renamed = EXTRACTED.replace("X3 VSS xs1_gate", "X3 VSS xs1_other")
    with pytest.raises(merge_fingers.MergeError, match="fingers"):
        merge_fingers.merge(renamed, ["XS1.XSW"], SCHEMATIC)

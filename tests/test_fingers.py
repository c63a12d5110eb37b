"""Known answers for the by-finger netlist of the drive chain."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fingers  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = (CASES / "by_finger_extracted.spice").read_text()
SCHEMATIC = (CASES / "by_finger_schematic.sp").read_text()
OTHER = ".subckt other A B\nR1 A B 1k\n.ends\n"


def cells_text(extracted=EXTRACTED):
    return "* cells\n" + "\n".join(fingers.merge_fingers.merge(extracted)) + "\n" + OTHER


def test_named_device_by_finger_and_the_rest_as_it_was():
    text = fingers.by_finger(cells_text(), {"cell": EXTRACTED}, {"cell": ["XS1.XSW"]}, {"cell": SCHEMATIC})
    # two 2 um fingers of XS1.XSW in one line, the other groups still merged, the next cell untouched
    assert "X2 A xs1_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=0.4p as=0.4p pd=2.4u ps=2.5u pre_layout=0" in text
    assert "ng=2" in text and text.count(".subckt cell") == 1
    assert text.endswith(OTHER)


def test_stale_netlist_fails():
    stale = cells_text().replace("w=4u l=0.13u ng=2", "w=6u l=0.13u ng=3", 1)
    with pytest.raises(spice.SimulationError, match="not the merged form"):
        fingers.by_finger(stale, {"cell": EXTRACTED}, {"cell": ["XS1.XSW"]}, {"cell": SCHEMATIC})


def test_missing_or_doubled_cell_fails():
    with pytest.raises(spice.SimulationError, match="0 subcircuits"):
        fingers.by_finger(OTHER, {"cell": EXTRACTED}, {"cell": ["XS1.XSW"]}, {"cell": SCHEMATIC})
    doubled = cells_text() + "\n".join(fingers.merge_fingers.merge(EXTRACTED)) + "\n"
    with pytest.raises(spice.SimulationError, match="2 subcircuits"):
        fingers.by_finger(doubled, {"cell": EXTRACTED}, {"cell": ["XS1.XSW"]}, {"cell": SCHEMATIC})


def test_unknown_device_fails():
    with pytest.raises(spice.SimulationError, match="0 MOS"):
        fingers.by_finger(cells_text(), {"cell": EXTRACTED}, {"cell": ["XFOO"]}, {"cell": SCHEMATIC})


def test_devices_by_cell():
    chosen = fingers.names_by_cell()
    assert chosen == {"vco": ["XMP", "XMN"], "hak24e_core": ["XM1", "XM2", "XM1D", "XSW"]}

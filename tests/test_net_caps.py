"""Known answers for the tank nodes' capacitance from an extraction."""

import subprocess
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
sys.path.insert(0, str(LAYOUT))
import net_caps  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASE = Path(__file__).parent / "cases" / "net_caps.spice"


def totals(found):
    return {net: sum(others.values()) for net, others in found.items()}


def test_every_part_counted_once_in_either_column():
    found = net_caps.capacitances(CASE.read_text(), ["A", "B"])
    assert totals(found)["A"] == pytest.approx(3.25e-15)
    assert totals(found)["B"] == pytest.approx(1.5e-15)
    assert found["A"]["VSS"] == pytest.approx(2e-15)


def test_difference_keeps_its_sign_in_both_orders():
    forward = net_caps.report(net_caps.capacitances(CASE.read_text(), ["A", "B"]))
    backward = net_caps.report(net_caps.capacitances(CASE.read_text(), ["B", "A"]))
    assert forward[-1] == "A - B = 1.750 fF"
    assert backward[-1] == "B - A = -1.750 fF"


def test_net_without_capacitance_fails():
    with pytest.raises(MergeError, match="TANKP"):
        net_caps.capacitances(CASE.read_text(), ["A", "TANKP"])


def test_garbled_value_fails():
    with pytest.raises(MergeError):
        net_caps.capacitances(CASE.read_text().replace("0.5f", "half"), ["A", "B"])


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(LAYOUT / "net_caps.py"), str(tmp_path / "none.spice"), "A"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import area  # noqa: E402


def test_square_loop_of_round_wire():
    # 10 cm square of 2 mm wire: 2 mu0 a / pi (ln(a / r) - 0.774) = 306.5 nH
    assert area.loop_inductance(0.1, trace_m=4e-3) == pytest.approx(306.5e-9, rel=2e-3)


def test_loop_side_inverts_the_inductance():
    side = area.loop_side(205e-12)
    assert area.loop_inductance(side) == pytest.approx(205e-12, rel=1e-6)
    assert area.loop_side(410e-12) > 1.5 * side


def test_inductors_of_the_cells():
    found = area.inductors()
    assert set(found) == {"XLTP", "XLTN", "XLBUF", "XLN", "XLDC", "XLS"}
    assert all(50e-12 < henries < 1e-9 for henries in found.values())

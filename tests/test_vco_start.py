"""The start deck's own measurement, run by ngspice on tank waveforms with a known start-up."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "vco_start.sp"
RAMP = "0.8 * min(1, max(0, (time - 0.3e-9) / {span}))"


def control_block():
    text = DECK.read_text()
    found = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert found, f"{DECK} has no .control block"
    return found[0]


def t90(tmp_path, envelope, tankn=True):
    """Run the deck's measurement on a 24 GHz differential sine with the given envelope in volts."""
    sources = [f"btp tankp 0 v = 0.6 + 0.5 * {envelope} * sin(2 * pi * 24e9 * time)", "rtp tankp 0 1k"]
    if tankn:
        sources += [f"btn tankn 0 v = 0.6 - 0.5 * {envelope} * sin(2 * pi * 24e9 * time)", "rtn tankn 0 1k"]
    deck = tmp_path / "tank.sp"
    deck.write_text("* synthetic tank\n" + "\n".join(sources) + "\n" + control_block() + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = re.findall(r"(?m)^t90_ns = (\S+)", done.stdout)
    return float(printed[-1]) if printed else None


def test_linear_envelope_reaches_ninety_percent_at_its_known_time(tmp_path):
    # 0 to 0.8 V in 2 ns from the edge: 90 % at 1.8 ns, read at the next peak
    assert t90(tmp_path, RAMP.format(span="2e-9")) == pytest.approx(1.8, abs=0.05)


def test_twice_as_slow_a_start_reads_twice_as_long(tmp_path):
    assert t90(tmp_path, RAMP.format(span="4e-9")) == pytest.approx(3.6, abs=0.05)


def test_dead_tank_fails_the_row(tmp_path):
    assert t90(tmp_path, "0") > 5


def test_tank_that_runs_before_the_edge_and_stops_fails(tmp_path):
    assert t90(tmp_path, "0.8 * max(0, 1 - time / 0.4e-9)") > 5


def test_tank_already_running_at_the_edge_fails(tmp_path):
    assert t90(tmp_path, "0.8") > 5


def test_missing_tank_node_gives_no_passing_value(tmp_path):
    value = t90(tmp_path, RAMP.format(span="2e-9"), tankn=False)
    assert value is None or value > 5


def top_level_lines(text, names):
    """Inductor and wire-load lines of the given instances, node names in lower case and VSS as 0."""
    found = {}
    for line in text.splitlines():
        words = line.lower().replace(" vss ", " 0 ").split()
        if words and words[0] in names:
            found[words[0]] = " ".join(words[1:])
    return found


def test_deck_holds_the_top_level_inductors_and_wire_loads():
    # the deck is run by hand too, so it writes the top level out; it must not drift from it
    top = (DECK.parent.parent / "cells" / "hak24e.sp").read_text()
    names = ("xltp", "xltn", "xlbuf", "xln", "cwtp", "cwtn", "cwct", "cwbufd", "cwswg", "cwneut", "cwdrain")
    expected = top_level_lines(top, names)
    assert sorted(expected) == sorted(names)
    deck = top_level_lines(DECK.read_text(), names)
    for name in names:
        assert deck.get(name) == expected[name], name

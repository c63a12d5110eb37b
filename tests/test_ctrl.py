import sys
from pathlib import Path

import pytest

from ctrl import count, run
from spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


# counts printed by the benches

def test_count_of_a_passing_run():
    assert count(read("ctrl_pass.log"), "failures") == 0


def test_count_of_a_failing_run():
    assert count(read("ctrl_fail.log"), "failures") == 233
    assert count(read("ctrl_fail.log"), "checks") == 118702


def test_count_of_the_reset_test():
    assert count(read("ctrl_reset.log"), "reset_unknowns") == 3


def test_count_needs_a_whole_number():
    with pytest.raises(SimulationError):
        count(read("ctrl_garbled.log"), "failures")


def test_count_line_printed_twice():
    with pytest.raises(SimulationError):
        count(read("ctrl_twice.log"), "failures")


def test_count_missing():
    with pytest.raises(SimulationError):
        count(read("empty.txt"), "failures")
    with pytest.raises(SimulationError):
        count(read("ctrl_pass.log"), "reset_unknowns")


# simulator steps

def test_run_returns_the_output(tmp_path):
    text = run([sys.executable, "-c", "print('failures = 0')"], tmp_path / "ok.log", tmp_path)
    assert count(text, "failures") == 0
    assert (tmp_path / "ok.log").read_text() == text


def test_run_fails_on_exit_code(tmp_path):
    with pytest.raises(SimulationError):
        run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"], tmp_path / "exit.log", tmp_path)


def test_run_fails_on_fatal_message(tmp_path):
    with pytest.raises(SimulationError):
        run([sys.executable, "-c", "print('ERROR: testbench ran over 200 us of simulated time')"], tmp_path / "fatal.log", tmp_path)


def test_run_fails_on_missing_tool(tmp_path):
    with pytest.raises(SimulationError):
        run(["nokit-simulator"], tmp_path / "missing.log", tmp_path)

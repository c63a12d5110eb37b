import sys
from pathlib import Path

import pytest

from ctrl import count, number, run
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


# off time and ready delay printed by the bench

def test_number_of_a_passing_run():
    assert number(read("ctrl_pass.log"), "off_shortest_ns") == pytest.approx(30.0)
    assert number(read("ctrl_pass.log"), "ready_shortest_ns") == pytest.approx(70.0)
    assert number("delay_ns = -2.5\n", "delay_ns") == pytest.approx(-2.5)
    assert number("delay_ns = 7\n", "delay_ns") == pytest.approx(7.0)


def test_number_needs_a_decimal():
    with pytest.raises(SimulationError, match="unreadable"):
        number(read("ctrl_garbled_times.log"), "off_shortest_ns")
    with pytest.raises(SimulationError, match="unreadable"):
        number(read("ctrl_garbled_times.log"), "ready_shortest_ns")


def test_number_missing_or_twice():
    with pytest.raises(SimulationError, match="printed 0 lines"):
        number(read("empty.txt"), "off_shortest_ns")
    with pytest.raises(SimulationError, match="printed 2 lines"):
        number("off_shortest_ns = 30.00\noff_shortest_ns = 20.00\n", "off_shortest_ns")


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

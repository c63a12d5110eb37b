"""Logic benches of hak24e_ctrl: the self-checking bench in Icarus and Verilator, and the reset test."""

import re
import sys
from pathlib import Path

from spice import SimulationError, figure, run_tool, workdir

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl/hak24e_ctrl.sv"
MODEL = ROOT / "model/hak24e_model.sv"
BENCH = ROOT / "tb/hak24e_ctrl_tb.sv"
RESET = ROOT / "tb/hak24e_ctrl_reset_tb.sv"
MINUTES = 10


def printed(text, name, pattern):
    """The value of the one 'name = value' line that a bench prints. None, two or a garbled one raise."""
    lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=.*$", text)
    if len(lines) != 1:
        raise SimulationError(f"the bench printed {len(lines)} lines of {name}, expected one")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({pattern})\s*", lines[0])
    if not found:
        raise SimulationError(f"unreadable value: {lines[0].strip()}")
    return found.group(1)


def count(text, name):
    """A printed count, as a whole number."""
    return int(printed(text, name, r"\d+"))


def number(text, name):
    """A printed decimal, such as a time in ns."""
    return float(printed(text, name, r"-?\d+(?:\.\d+)?"))


def run(command, log, cwd):
    """Run one step, keep its log, and raise on a non-zero exit, a time-out or a fatal message."""
    text = run_tool(command, log, MINUTES, cwd=cwd)
    if re.search(r"(?m)^(ERROR|FATAL|%Error|%Fatal)", text):
        raise SimulationError(f"{command[0]} reported an error, see {log}")
    return text


def sources(*paths):
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return [str(path) for path in paths]


def icarus(folder, top, files):
    # The bench comes first, so its timescale also covers the sequencer, which has none.
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", str(image), *files], folder / f"{top}.iverilog.log", folder)
    return run(["vvp", "-n", str(image)], folder / f"{top}.icarus.log", folder)


def verilator(folder, top, files):
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "--timescale", "1ns/1ps",
         "--top-module", top, "-Mdir", str(build), "-o", top, *files], folder / f"{top}.verilator.log", folder)
    return run([str(build / top)], folder / f"{top}.verilated.log", folder)


def main():
    folder = workdir().resolve()
    bench = sources(BENCH, CTRL, MODEL)

    logs = {"icarus": icarus(folder, "hak24e_ctrl_tb", bench), "verilator": verilator(folder, "hak24e_ctrl_tb", bench)}
    failures = {simulator: count(text, "failures") for simulator, text in logs.items()}
    unknowns = count(icarus(folder, "hak24e_ctrl_reset_tb", sources(RESET, CTRL)), "reset_unknowns")

    for simulator, value in failures.items():
        figure(f"failures_{simulator}", value)
    figure("failures", sum(failures.values()))
    figure("reset_unknowns", unknowns)

    # shortest off time and EN_PA to ready seen by either simulator
    for name in ("off_shortest_ns", "ready_shortest_ns"):
        figure(name, min(number(text, name) for text in logs.values()))


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"ctrl: {error}")

"""ngspice decks for the command benches: the corner's header, the cells, one run each."""

import atexit
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


CPU_RECORD = "cpu_seconds.txt"


class SimulationError(Exception):
    pass


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def record_cpu():
    """The bench's CPU time, left in its run folder for docs/cpu_budget.py."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and Path(folder).is_dir():
        (Path(folder) / CPU_RECORD).write_text(f"{cpu_seconds():.2f}\n")


# every command bench imports this module, so each run leaves its CPU time behind
atexit.register(record_cpu)


def workdir():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set; run the bench through signoff")
        return default
    return float(value)


def mismatch_seed():
    """The seed of the mismatch sample that signoff runs, or None at a corner, where it sets an empty seed."""
    value = os.environ.get("SIGNOFF_SEED")
    if value is None:
        raise SimulationError("SIGNOFF_SEED is not set; run the bench through signoff")
    if not value.strip():
        return None
    try:
        seed = int(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_SEED = {value!r} is not a whole number") from None
    if seed < 1:
        raise SimulationError(f"SIGNOFF_SEED = {seed} is no sample's seed")
    return seed


def cell_includes():
    """The corner's models and the cells under test, as signoff hands them over, then our top level."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the bench through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} is missing")
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{CELLS / "hak24e.sp"}"']


def netlist_text():
    """The cells as signoff hands them over, then our top level, as one text for parsing."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise SimulationError("SIGNOFF_NETLIST is not set; run the bench through signoff")
    if not Path(netlist).is_file():
        raise SimulationError(f"{netlist} is missing")
    return Path(netlist).read_text() + "\n" + (CELLS / "hak24e.sp").read_text()


def run(name, body, minutes=20):
    """Write NAME.sp into the run folder, run ngspice on it and return the log. Any error raises."""
    folder = workdir()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n" + "\n".join(cell_includes()) + "\n" + body.strip() + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {deck} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.split("\n")
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return text


def run_tool(command, log, minutes, cwd=ROOT, env=None):
    """Run one tool, keep its log and return it. A missing tool, a time-out or a non-zero exit raises."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, errors="replace",
                              timeout=minutes * 60, env={**os.environ, **env} if env else None)
    except FileNotFoundError:
        raise SimulationError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} ran over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{' '.join(map(str, command[:2]))} exited with {done.returncode}, see {log}")
    return text


def values(text, names):
    """The last 'name = number' that the log prints for each name. A missing or unreadable one raises."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not matches:
            raise SimulationError(f"the run printed no value for {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise SimulationError(f"{name} = {matches[-1]} is not a number") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} = {matches[-1]} is not finite")
    return found


def figure(name, value):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


def main(name, bench, *errors):
    """Run a command bench. A simulation error or one of the bench's own errors exits non-zero."""
    try:
        bench()
    except (SimulationError, *errors) as error:
        sys.exit(f"{name}: {error}")

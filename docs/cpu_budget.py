"""CPU time of each bench of one `signoff run`, from the cpu_seconds.txt that each run leaves.

Usage: python3 docs/cpu_budget.py SPEC_FOLDER "label"   (SPEC_FOLDER as build/signoff/hak24e/spec)
"""

import sys
from pathlib import Path

RECORD = "cpu_seconds.txt"
# signoff's own files in a run folder, written before and after the command
FIRST = "cells.spice"
LAST = "command.log"


class BudgetError(Exception):
    pass


def run_cpu(folder):
    """CPU seconds that one run of a bench recorded. A missing or garbled record raises."""
    path = Path(folder) / RECORD
    if not path.is_file():
        raise BudgetError(f"{folder} holds no {RECORD}")
    text = path.read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise BudgetError(f"{path} holds '{text}', not a number of seconds") from None
    if not seconds >= 0:
        raise BudgetError(f"{path} holds {seconds} s")
    return seconds


def run_wall(folder):
    """Seconds from signoff writing the run's cells to the end of its command log."""
    first, last = Path(folder) / FIRST, Path(folder) / LAST
    if not first.is_file() or not last.is_file():
        raise BudgetError(f"{folder} lacks {FIRST} or {LAST}")
    return last.stat().st_mtime - first.stat().st_mtime


def budget(spec):
    """Per bench: its runs, CPU seconds in all, and the longest run's wall seconds."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise BudgetError(f"{spec} holds no bench folders")
    table = {}
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise BudgetError(f"{bench} holds no run folders")
        table[bench.name] = {
            "runs": len(runs),
            "cpu_s": sum(run_cpu(run) for run in runs),
            "longest_s": max(run_wall(run) for run in runs),
        }
    return table


def markdown(table, label):
    total = sum(row["cpu_s"] for row in table.values())
    lines = [f"CPU time of each bench in {label}.", "",
             "| Bench | Runs | CPU (min) | Share | Longest run, wall (min) |", "|---|---|---|---|---|"]
    for name, row in sorted(table.items(), key=lambda item: -item[1]["cpu_s"]):
        lines.append(f"| {name} | {row['runs']} | {row['cpu_s'] / 60:.1f} | {100 * row['cpu_s'] / total:.0f}% "
                     f"| {row['longest_s'] / 60:.1f} |")
    lines.append(f"| all | {sum(row['runs'] for row in table.values())} | {total / 60:.1f} | 100% | |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    try:
        print(markdown(budget(sys.argv[1]), sys.argv[2]), end="")
    except BudgetError as error:
        sys.exit(f"cpu_budget: {error}")

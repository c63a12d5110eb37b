"""The CPU budget of a sign-off run, from a made-up run folder with known records."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import cpu_budget  # noqa: E402
import spice  # noqa: E402


def run_folder(spec, bench, corner, cpu="12.5", wall=30.0):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    for name in (cpu_budget.FIRST, cpu_budget.LAST):
        (folder / name).write_text("")
    os.utime(folder / cpu_budget.FIRST, (1000.0, 1000.0))
    os.utime(folder / cpu_budget.LAST, (1000.0 + wall, 1000.0 + wall))
    if cpu is not None:
        (folder / cpu_budget.RECORD).write_text(cpu + "\n")
    return folder


def test_sums_each_bench_and_keeps_the_longest_run(tmp_path):
    run_folder(tmp_path, "tx", "tt", "60", wall=100.0)
    run_folder(tmp_path, "tx", "ss_hot", "120", wall=40.0)
    run_folder(tmp_path, "sequence", "tt", "1200", wall=1300.0)
    table = cpu_budget.budget(tmp_path)
    assert table["tx"] == {"runs": 2, "cpu_s": 180.0, "longest_s": 100.0}
    assert table["sequence"]["longest_s"] == 1300.0


def test_table_puts_the_largest_first_in_either_order(tmp_path):
    run_folder(tmp_path, "alpha", "tt", "30")
    run_folder(tmp_path, "beta", "tt", "90")
    text = cpu_budget.markdown(cpu_budget.budget(tmp_path), "a test run")
    rows = [line for line in text.splitlines() if line.startswith("| alpha") or line.startswith("| beta")]
    assert rows[0].startswith("| beta | 1 | 1.5 | 75%")
    assert rows[1].startswith("| alpha | 1 | 0.5 | 25%")
    assert "| all | 2 | 2.0 | 100% |" in text


@pytest.mark.parametrize("cpu, message", [(None, "holds no cpu_seconds"), ("fast", "not a number"), ("-3", "holds -3")])
def test_missing_or_garbled_record_fails(tmp_path, cpu, message):
    run_folder(tmp_path, "tx", "tt", cpu)
    with pytest.raises(cpu_budget.BudgetError, match=message):
        cpu_budget.budget(tmp_path)


def test_empty_run_fails(tmp_path):
    with pytest.raises(cpu_budget.BudgetError, match="no bench folders"):
        cpu_budget.budget(tmp_path)
    (tmp_path / "tx").mkdir()
    with pytest.raises(cpu_budget.BudgetError, match="no run folders"):
        cpu_budget.budget(tmp_path)


def test_a_bench_leaves_its_cpu_time_in_its_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    spice.record_cpu()
    assert cpu_budget.run_cpu(tmp_path) == pytest.approx(spice.cpu_seconds(), abs=0.5)


def test_cpu_time_counts_a_child_that_ran():
    import subprocess
    before = spice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"],
                   check=True)
    # 0.4 s of the child's own CPU plus its start; twice that or half of it would fail
    assert 0.35 < spice.cpu_seconds() - before < 0.7

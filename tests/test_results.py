"""Known answers for the results tables read from a run's folders."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import results  # noqa: E402


def write(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_power_table(tmp_path, capsys):
    spec = tmp_path / "spec"
    write(spec, "tx", "tt", "pout_dbm = 3\npdc_osc_mw = 4.25\n")
    write(spec, "tx", "ss_hot", "pout_dbm = -3\n")
    results.main(tmp_path, "power")
    lines = capsys.readouterr().out.splitlines()
    port = next(line for line in lines if line.startswith("| Port"))
    # 3 dBm is 2.00 mW and -3 dBm 0.50 mW, a corner without a folder is not run
    assert port == "| Port, fundamental (mW) |  | 2.00 | 0.50 | not run | not run |"
    oscillator = next(line for line in lines if line.startswith("| Oscillator"))
    assert oscillator.split(" | ")[2:4] == ["4.25", "not printed"]


def test_unknown_table_or_missing_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="no table"):
        results.main(tmp_path, "nothing")
    with pytest.raises(SystemExit, match="missing"):
        results.main(tmp_path / "absent")


def test_carrier_without_its_figures(tmp_path, capsys):
    spec = tmp_path / "spec"
    write(spec, "by_finger", "tt", "pout_dbm = 0.4\nf_ghz = 24.151\ncode = 0\nvtune_v = 0.312\n")
    write(spec, "by_finger", "ss_hot", "no figures, the trim stopped\n")
    results.main(tmp_path, "fingers")
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| Band code"))
    assert line.split(" | ")[2:4] == ["24.151 (0 / 0.31 V)", "not printed"]

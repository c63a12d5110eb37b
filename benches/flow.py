"""hak24e_ctrl through the stock OpenROAD flow, then OpenSTA at the slow and the fast Liberty."""

import json
import os
import re
import sys
import time
from pathlib import Path

from spice import SimulationError, figure, run_tool, workdir

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/hak24e_ctrl/base"
LOGS = ROOT / "build/flow/logs/ihp-sg13g2/hak24e_ctrl/base"
REPORTS = ROOT / "build/flow/reports/ihp-sg13g2/hak24e_ctrl/base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15
STA_MINUTES = 5


def slacks(text):
    """Worst setup and hold slack in ns from the timing script's log. Both must be there and finite."""
    if re.search(r"(?m)^\s*(\[?ERROR|Error:)", text):
        raise SimulationError("the timing run reported an error")
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        lines = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(lines) != 1:
            raise SimulationError(f"the timing run printed {len(lines)} lines of {name}, expected one")
        try:
            value = float(lines[0])
        except ValueError:
            raise SimulationError(f"{name} = {lines[0]} is not a number") from None
        # OpenSTA reports an unconstrained design with an infinite or 1e30 slack.
        if not abs(value) < 1e6:
            raise SimulationError(f"{name} = {lines[0]}: no constrained path")
        found[name] = value
    endpoints = re.findall(r"(?m)^endpoints = (\d+)$", text)
    if len(endpoints) != 1 or int(endpoints[0]) == 0:
        raise SimulationError("the timing run found no endpoints")
    return found["setup_slack_ns"], found["hold_slack_ns"]


def worst_slack(text):
    """The worse of setup and hold slack in ns."""
    return min(slacks(text))


def route_violations(log_text, metrics_text, report_text):
    """Detailed-routing violations: the router's last count, which its metrics and its DRC report must match."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise SimulationError("the routing log holds no count of violations")
    last = int(counts[-1])
    try:
        metrics = json.loads(metrics_text)
        metric = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        raise SimulationError("the routing metrics hold no count of violations") from None
    markers = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if not last == metric == markers:
        raise SimulationError(f"routing violations disagree: log {last}, metrics {metric}, report {markers}")
    return last


def present(path):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return path


def read(path):
    return present(path).read_text(errors="replace")


def main():
    folder = workdir().resolve()

    start = time.monotonic()
    run_tool(["bash", str(ROOT / "flow/run.sh")], folder / "flow.log", FLOW_MINUTES)
    print(f"flow_minutes = {(time.monotonic() - start) / 60:.2f}", flush=True)

    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        present(RESULTS / name)

    worst = {}
    for corner, liberty in LIBERTY.items():
        present(liberty)
        text = run_tool(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/sta.tcl")],
                   folder / f"sta_{corner}.log", STA_MINUTES,
                   env={"CTRL_RESULTS": str(RESULTS), "CTRL_LIBERTY": str(liberty)})
        setup, hold = slacks(text)
        figure(f"setup_{corner}_ns", setup)
        figure(f"hold_{corner}_ns", hold)
        worst[corner] = worst_slack(text)

    violations = route_violations(read(LOGS / "5_2_route.log"), read(LOGS / "5_2_route.json"),
                                  read(REPORTS / "5_route_drc.rpt"))

    figure("slack_slow_ns", worst["slow"])
    figure("slack_fast_ns", worst["fast"])
    figure("route_violations", violations)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"flow: {error}")

"""The longer sweeps outside CI and their records in docs/: headroom, crossings, pull-step and by-finger."""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carrier  # noqa: E402
import fingers  # noqa: E402
import headroom  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

ROOT = spice.ROOT
CONFIG = "benches/sweeps.toml"
OUT = ROOT / "build" / "sweeps"
DOCS = ROOT / "docs"
CI_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CROSSING_BENCHES = ("start", "stab", "tune", "tx")
STEP_LIMIT_MHZ = 1.0


class RecordError(Exception):
    pass


def revision():
    """The commit, marked dirty only when a file other than the documents differs from it."""
    found = subprocess.run(["git", "describe", "--always"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!docs", ":!README.md"],
                             cwd=ROOT, capture_output=True, text=True)
    commit = found.stdout.strip() or "unknown"
    return commit + ("-dirty" if changed.stdout.strip() or changed.returncode else "")


# taken when the sweep starts, because the tree may change while it runs
STARTED_AT = revision()


def simulate(benches, corners, out, schematic=False, jobs=2, settings=()):
    """signoff sim of some benches at some corners, jobs at a time, with extra -D settings. Returns its exit code and output."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", str(jobs),
               "--out", str(out), *settings]
    if schematic:
        command.append("--schematic")
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    return done.returncode, done.stdout + done.stderr


def bench_figures(out, bench, corner, names):
    """Figures that one bench printed at one corner, from its command log."""
    log = out / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise RecordError(f"{bench} left no log at {corner} ({log})")
    return spice.values(log.read_text(), names)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(names):
    """Process, supplies, temperature and passives of each named corner, from the sweep configuration."""
    corners = {}
    for path in (ROOT / "signoff" / "hak24e.limits.toml", ROOT / CONFIG):
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            corners[corner["name"]] = corner
    rows = []
    for name in names:
        corner = corners[name]
        passives = corner.get("res", "typical")
        rows.append([name, corner["process"], corner["vdd"], corner["params"]["vddpa"], corner["temp"], passives])
    return markdown_table(["Corner", "Transistors", "VDD (V)", "VDDPA (V)", "Temperature (C)", "Passives"], rows)


# Headroom

def headroom_rows(table):
    rows = []
    for row in table["rows"]:
        flag = "under 50 mV" if row["flag"] else ""
        rows.append([row["device"], row["block"], row["state"], f"{row['vgs']:.3f}", f"{row['vds']:.3f}",
                     f"{row['vdss']:.3f}", f"{1e3 * row['margin']:.0f}", flag])
    return rows


def headroom_record(tables, command, schematic_revision):
    def flagged(table, switches):
        names = [row["device"] for row in table["rows"] if row["flag"] and (row["state"] == "switch") == switches]
        return ", ".join(names) or "none"

    lines = [
        "# Bias headroom",
        "",
        "Every MOS of the bias and buffer subcircuits, and the oscillator's tail, should keep its drain-source voltage at least",
        f"{1e3 * headroom.MARGIN_V:.0f} mV above its saturation voltage at the operating point, so that the mirror",
        "ratios and the buffer current hold at the low supply. The table below comes from one operating point",
        "of the whole circuit (band code 3, VTUNE 0.6 V, both enables high) at each CI corner. Voltages are",
        "the model's own, with the polarity and the source and drain taken as the device sees them, so a",
        "PMOS reads positive as well.",
        "",
        f"This record was made by `{command}` on revision {schematic_revision}, from the schematic. Each",
        "operating point converged. A run where ngspice falls back to a transient operating point fails",
        "and leaves no record.",
        "",
        "A device is flagged when it conducts and its margin is under 50 mV. An enable switch (gate at a",
        f"rail, |Vgs| at least {headroom.SWITCH_FRACTION:.0%} of VDD) is meant to sit in triode and is listed as a switch, so",
        "its flag needs no action. Devices that are off, whose drain and source are one net (dummies), or",
        "that conduct but carry no current (the pass switch on VBN) have no saturation to keep and are",
        "never flagged.",
        "",
        markdown_table(["Corner", "Flagged mirror and buffer devices", "Enable switches in triode"],
                       [[corner, flagged(table, False), flagged(table, True)] for corner, table in tables.items()]),
    ]
    for corner, table in tables.items():
        lines += ["", f"## {corner} (VDD {table['vdd']:g} V)", "",
                  markdown_table(["Device", "Block", "State", "Vgs (V)", "Vds (V)", "Vdsat (V)", "Margin (mV)", "Flag"],
                                 headroom_rows(table))]
    return "\n".join(lines) + "\n"


def make_headroom():
    out = OUT / "headroom"
    code, _ = simulate(["headroom"], CI_CORNERS, out, schematic=True)
    tables = {}
    for corner in CI_CORNERS:
        path = out / "spec" / "headroom" / corner / headroom.TABLE
        if not path.is_file():
            raise RecordError(f"headroom gave no table at {corner}; see {out / 'spec' / 'headroom' / corner / 'command.log'}")
        tables[corner] = json.loads(path.read_text())
    if code != 0:
        raise RecordError(f"signoff sim exited with {code}")
    command = "make headroom"
    (DOCS / "headroom.md").write_text(headroom_record(tables, command, STARTED_AT))
    print(f"wrote {DOCS / 'headroom.md'}")


# Crossings

def signoff_rows_from(path):
    """The rows of signoff's own table: description, limit, value with unit, status."""
    if not path.is_file():
        raise RecordError(f"signoff wrote no table at {path}")
    rows = []
    for line in path.read_text().splitlines()[2:]:
        # a description may hold an escaped pipe, as in \|Vgs\|
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            raise RecordError(f"{path} has a row of {len(cells)} cells, not 8: {line}")
        description, limit, worst, unit, _, _, _, status = cells
        rows.append([description, limit, f"{worst} {unit}".strip(), status])
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return rows


def printed_lines(output, benches, corner):
    """The lines where signoff sim shows what each bench printed, or why it gave nothing."""
    prefixes = tuple(f"{bench} {corner}:" for bench in benches)
    return [line for line in output.splitlines() if line.startswith(prefixes)]


def met(status):
    return status.startswith("met")


def stretch(status):
    return "(stretch)" in status


BANK_ENDS = ("0", "7")


def crossing_misses(rows, code):
    """Binding rows missed, plus one when the trim sits at an end of the bank or was not measured."""
    binding = [row for row in rows if not stretch(row[3])]
    missed = [row for row in binding if not met(row[3])]
    at_end = code in BANK_ENDS or not code.isdigit()
    return len(binding) - len(missed), len(missed) + at_end, at_end


def crossings_record(results, codes, command, schematic_revision):
    names = list(results)
    summary = []
    for name, (rows, _) in results.items():
        kept, missed, at_end = crossing_misses(rows, codes[name])
        summary.append([name, codes[name] + (" (bank end)" if codes[name] in BANK_ENDS else ""), kept, missed])
    lines = [
        "# Crossings",
        "",
        "CI runs the four corners of the specification (tt, ss_hot, ss_cold and ff_cold). Before the corners",
        "count as closed, the shortest bench of each block also runs once at the crossings that the",
        "specification's ranges allow: slow transistors at both temperature ends with the top supplies,",
        "fast transistors hot at the low supplies, slow transistors with best-case passives and fast ones",
        "with worst-case passives, and the two skewed processes. The oscillator is covered by start and",
        "tune, the buffer and output stage by stab, and the whole chain with the match by tx.",
        "",
        corner_table(names),
        "",
        f"This record was made by `{command}` on revision {schematic_revision}, which runs",
        f"`signoff sim {CONFIG} {' '.join(CROSSING_BENCHES)} --corner NAME --samples 0` for each crossing.",
        "Every row of the sign-off configuration whose bench ran is judged at each crossing, including",
        "rows that CI holds at one corner only (total DC power at tt, peak drain voltage and device stress",
        "at ff_cold), so those read as information there. A row that could not be measured counts as missed,",
        "and stretch rows are listed but not counted. The band code is the one that tune chose, which must",
        "not sit at either end of the bank (0 or 7), so that the trim keeps a step in hand. A code at an end",
        "counts as one more miss. The core and the oscillator are their extracted layouts, and the match and",
        "the inductors are schematic, which is why signoff's status reads \"on the schematic\".",
        "",
        markdown_table(["Crossing", "Band code", "Binding rows met", "Missed or not measured"], summary),
    ]
    for name, (rows, printed) in results.items():
        lines += ["", f"## {name}", "", markdown_table(["Row", "Limit", "Value", "Status"], rows), "",
                  "What the benches printed:", "", "```", *printed, "```"]
    return "\n".join(lines) + "\n"


def make_crossings():
    corners = [corner["name"] for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]]
    results, codes = {}, {}

    # three crossings at a time, two benches each
    def run(corner):
        out = OUT / "crossings" / corner
        _, output = simulate(list(CROSSING_BENCHES), [corner], out)
        return out, output

    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = dict(zip(corners, pool.map(run, corners)))
    for corner in corners:
        out, output = runs[corner]
        results[corner] = (signoff_rows_from(out / "spec" / "table.md"), printed_lines(output, CROSSING_BENCHES, corner))
        try:
            codes[corner] = f"{bench_figures(out, 'tune', corner, ['code'])['code']:g}"
        except (RecordError, spice.SimulationError):
            codes[corner] = "not measured"
    (DOCS / "crossings.md").write_text(crossings_record(results, codes, "make crossings", STARTED_AT))
    print(f"wrote {DOCS / 'crossings.md'}")
    missed = sum(crossing_misses(rows, codes[name])[1] for name, (rows, _) in results.items())
    if missed:
        raise RecordError(f"{missed} rows missed or not measured at the crossings; see docs/crossings.md")


# Pull at half the step

STEP_FIGURES = ["code", "vtune_v", "step_ps", "f50_ghz", "floor_mhz", "shift_mhz", "shift_noln_mhz"]


def pull_step_figures(coarse, fine):
    """Both runs' figures side by side, and the change of each shift. The trims must agree."""
    for name in ("code", "vtune_v"):
        if coarse[name] != fine[name]:
            raise RecordError(f"the two pull runs trimmed differently ({name} {coarse[name]:g} and {fine[name]:g}), so their shifts don't compare")
    names = [f"shift_{degrees}_mhz" for degrees in carrier.PULL_LINES] + ["shift_mhz", "floor_mhz", "shift_noln_mhz"]
    return [[name, f"{coarse[name]:.3f}", f"{fine[name]:.3f}", f"{fine[name] - coarse[name]:+.3f}"] for name in names]


def pull_step_record(coarse, fine, command, schematic_revision):
    difference = abs(fine["shift_mhz"] - coarse["shift_mhz"])
    verdict = "under" if difference < STEP_LIMIT_MHZ else "not under"
    lines = [
        "# Pull bench against its time step",
        "",
        "The pull bench measures a frequency difference of a few MHz at 24 GHz, so the integration error",
        "must not move it. pull runs with trap and a 0.2 ps maximum step. Here the same bench runs at",
        "tt with 0.1 ps beside it, with the same trim (band code and VTUNE) for both, and the largest shift",
        f"into 2:1 must change by less than {STEP_LIMIT_MHZ:g} MHz.",
        "",
        f"This record was made by `{command}` on revision {schematic_revision}, which runs",
        f"`signoff sim {CONFIG} pull pull_fine --corner tt --samples 0`, with the core extracted and the",
        "oscillator, the match and the inductors schematic.",
        f"Both runs held code {coarse['code']:g} and VTUNE {coarse['vtune_v']:.4f} V; the 50 ohm carrier was",
        f"{coarse['f50_ghz']:.4f} GHz at 0.2 ps and {fine['f50_ghz']:.4f} GHz at 0.1 ps.",
        "",
        markdown_table(["Figure (MHz)", "0.2 ps", "0.1 ps", "Change"], pull_step_figures(coarse, fine)),
        "",
        f"The largest shift changed by {difference:.3f} MHz, {verdict} the {STEP_LIMIT_MHZ:g} MHz allowed.",
    ]
    return "\n".join(lines) + "\n", difference


def make_pull_step():
    out = OUT / "pull-step"
    # a row missed at tt makes signoff sim exit non-zero, so we rely on the figures each run printed
    simulate(["pull", "pull_fine"], ["tt"], out)
    coarse = bench_figures(out, "pull", "tt", STEP_FIGURES + [f"shift_{degrees}_mhz" for degrees in carrier.PULL_LINES])
    fine = bench_figures(out, "pull_fine", "tt", STEP_FIGURES + [f"shift_{degrees}_mhz" for degrees in carrier.PULL_LINES])
    if abs(coarse["step_ps"] - 0.2) > 1e-9 or abs(fine["step_ps"] - 0.1) > 1e-9:
        raise RecordError(f"the runs used {coarse['step_ps']:g} and {fine['step_ps']:g} ps, not 0.2 and 0.1 ps")
    text, difference = pull_step_record(coarse, fine, "make pull-step", STARTED_AT)
    (DOCS / "pull-step.md").write_text(text)
    print(f"wrote {DOCS / 'pull-step.md'}")
    if difference >= STEP_LIMIT_MHZ:
        raise RecordError(f"shift_mhz moved by {difference:.3f} MHz when the step was halved")


# Drive chain by finger

FINGER_DEVICES = fingers.DEVICES
# the variable naming each drawn block's netlist
NETLIST_VARS = {"vco": "vco_netlist", "hak24e_core": "core_netlist"}
EXTRACTED = ROOT / "build" / "extracted"
FINGER_FIGURES = ["code", "vtune_v", "f_ghz", "pout_dbm", "eff_pct", "gate_swing_v", "vbuf_peak_v", "tank_amplitude_v"]
FINGER_SECTION = "## Drive chain by finger"


def finger_forms():
    """Each form's name and the devices it leaves finger by finger: the control, each device, all six."""
    return [("merged", [])] + [(name, [name]) for name in FINGER_DEVICES] + [("all six", list(FINGER_DEVICES))]


def finger_netlists(form, names, folder):
    """-D settings pointing signoff at the form's netlists, written under folder."""
    settings = []
    for cell, variable in NETLIST_VARS.items():
        chosen = [name for name in names if FINGER_DEVICES[name] == cell]
        if not chosen:
            continue
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise RecordError(f"{source} is missing; run make extracted vco-extracted")
        schematic = "\n".join(path.read_text() for path in merge_fingers.schematic_files(cell))
        try:
            lines = merge_fingers.merge(source.read_text(), chosen, schematic)
        except merge_fingers.MergeError as error:
            raise RecordError(f"{form}: {error}") from None
        target = folder / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        note = f"* {cell} from {source.name}, fingers merged except {' '.join(chosen)}"
        target.write_text("\n".join([note] + lines) + "\n")
        settings += ["-D", f"{variable}={target.relative_to(ROOT)}"]
    return settings


def finger_run(form, settings, out):
    """tx at tt for one form. Returns its figures, or the reason it gave none."""
    _, output = simulate(["tx"], ["tt"], out, jobs=1, settings=settings)
    (out.parent / f"{out.name}.log").write_text(output)
    # a missed row at tt makes signoff sim exit non-zero, so we take what tx printed
    try:
        return bench_figures(out, "tx", "tt", FINGER_FIGURES)
    except (RecordError, spice.SimulationError) as error:
        reasons = printed_lines(output, ["tx"], "tt")
        return f"{error}" + (f" ({reasons[-1]})" if reasons else "")


def finger_rows(results):
    rows = []
    for form, figures in results.items():
        if isinstance(figures, str):
            rows.append([form, "no figures: " + figures.replace("|", "/")] + [""] * 7)
            continue
        rows.append([form, f"{figures['code']:g}", f"{figures['vtune_v']:.3f}", f"{figures['f_ghz']:.3f}",
                     f"{figures['pout_dbm']:.2f}", f"{figures['eff_pct']:.1f}", f"{figures['gate_swing_v']:.3f}",
                     f"{figures['vbuf_peak_v']:.3f}", f"{figures['tank_amplitude_v']:.3f}"])
    return rows


def finger_record(results, command, schematic_revision):
    lines = [
        FINGER_SECTION,
        "",
        "The kit's PSP card gives a device written finger by finger (one instance a finger, as Magic",
        "extracts it) about 0.6 fF more gate capacitance a finger than the same device written with ng",
        "fingers. With all six RF devices in that form the trim at tt had moved from code 3 to code 0 and",
        "the output power from about 4.1 to -0.2 dBm. To find the device that carries the loss, each of",
        "XMP and XMN in the oscillator and XM1, XM2, XM1D and XSW in the core was left finger by finger",
        "alone (`layout/merge_fingers.py --by-finger`), with every other device merged, and then all six",
        "together. Each form runs tx at tt with its own trim. \"merged\" is the netlist of record.",
        "",
        f"This record was made by `{command}` on revision {schematic_revision}, which runs",
        f"`signoff sim {CONFIG} tx --corner tt --samples 0` once for each form, with `-D vco_netlist=...`",
        "and `-D core_netlist=...` for the forms that change a block. The oscillator and the core are",
        "extracted, and the match and the inductors are schematic. The swing of the switch gate (SWG) is",
        "half its peak to peak, and the tank amplitude is the differential one.",
        "",
        markdown_table(["Form", "Band code", "VTUNE (V)", "Carrier (GHz)", "Output power (dBm)", "Drain efficiency (%)",
                        "Switch gate swing (V)", "BUFD peak (V)", "Tank amplitude (V)"], finger_rows(results)),
    ]
    return "\n".join(lines) + "\n"


def replace_section(document, section):
    """The document with its by-finger section replaced, keeping any text that follows the table."""
    start = document.find(FINGER_SECTION + "\n")
    if start < 0:
        return document.rstrip("\n") + "\n\n" + section
    end = document.find("\n## ", start + len(FINGER_SECTION))
    end = len(document) if end < 0 else end + 1
    old = document[start:end].splitlines()
    table = [index for index, line in enumerate(old) if line.startswith("|")]
    after = "\n".join(old[table[-1] + 1:]).strip("\n") if table else ""
    new = section + ("\n" + after + "\n" if after else "")
    return document[:start] + new + ("\n" + document[end:] if end < len(document) else "")


def make_by_finger():
    folder = OUT / "by-finger"
    jobs = []
    for form, names in finger_forms():
        tag = form.replace(" ", "_")
        jobs.append((form, finger_netlists(form, names, folder / "netlists" / tag), folder / tag))
    # two forms at a time, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = list(pool.map(lambda job: finger_run(*job), jobs))
    results = {form: found for (form, _, _), found in zip(jobs, figures)}
    document = DOCS / "failures.md"
    document.write_text(replace_section(document.read_text(), finger_record(results, "make by-finger", STARTED_AT)))
    print(f"wrote {FINGER_SECTION[3:]} in {document}")
    missing = [form for form, found in results.items() if isinstance(found, str)]
    if missing:
        raise RecordError(f"no figures for {', '.join(missing)}; see docs/failures.md")


RECORDS = {"headroom": make_headroom, "crossings": make_crossings, "pull-step": make_pull_step, "by-finger": make_by_finger}

if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="sweeps outside CI and their records")
    parser.add_argument("record", choices=list(RECORDS))
    arguments = parser.parse_args()
    try:
        RECORDS[arguments.record]()
    except (RecordError, spice.SimulationError) as error:
        sys.exit(f"{arguments.record}: {error}")

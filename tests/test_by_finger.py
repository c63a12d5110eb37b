"""Known answers for the by-finger record."""

import records

FIGURES = {"code": 3, "vtune_v": 0.5412, "f_ghz": 24.1472, "pout_dbm": 4.113, "eff_pct": 36.12,
           "gate_swing_v": 0.5614, "vbuf_peak_v": 1.8123, "tank_amplitude_v": 1.1234}
DOCUMENT = "# Design failures\n\n## Earlier entry\n\nText.\n"


def test_forms():
    forms = records.finger_forms()
    assert forms[0] == ("merged", []) and forms[-1] == ("all six", list(records.FINGER_DEVICES))
    assert len(forms) == 8 and ("XSW", ["XSW"]) in forms


def test_rows_and_a_failed_run():
    rows = records.finger_rows({"merged": FIGURES, "XSW": "tx left no log at tt"})
    assert rows[0] == ["merged", "3", "0.541", "24.147", "4.11", "36.1", "0.561", "1.812", "1.123"]
    assert rows[1][0] == "XSW" and rows[1][1].startswith("no figures") and len(rows[1]) == len(rows[0])


def test_section_appended_then_replaced():
    first = records.replace_section(DOCUMENT, records.finger_record({"merged": FIGURES}, "make by-finger", "abc1234"))
    assert first.startswith(DOCUMENT) and first.count(records.FINGER_SECTION) == 1
    reading = first + "\nThe loss sits in the switch.\n\n## Later entry\n\nMore.\n"
    second = records.replace_section(reading, records.finger_record({"merged": {**FIGURES, "code": 0}}, "make by-finger", "def5678"))
    assert second.count(records.FINGER_SECTION) == 1 and "def5678" in second and "abc1234" not in second
    assert "| merged | 0 |" in second and "| merged | 3 |" not in second
    assert "The loss sits in the switch." in second and second.endswith("## Later entry\n\nMore.\n")

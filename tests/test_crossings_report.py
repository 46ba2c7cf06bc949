import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import report  # noqa: E402

CONFIG = """
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "gain"
figure = "dc.gain"
min = 10
[[spec]]
name = "delay"
figure = "timing.delay_ns"
max = 50
unit = "ns"
"""

VALUES = """row,where,value,unit,netlist
gain,slow,12.5,,schematic
gain,fast,9.5,,schematic
delay,slow temp=-20,20,ns,schematic
delay,slow temp=85,60,ns,schematic
delay,fast,30,ns,schematic
"""

DOCUMENT = "Crossings\n=========\n\n.. crossings table begins\n\nold\n\n.. crossings table ends\n\nAfter.\n"


def test_worst_of_each_corner_and_misses():
    rows, corners = report.read_rows(CONFIG)
    text, missed = report.table(rows, corners, report.read_values(VALUES))
    assert missed == [("gain", "fast", 9.5), ("delay", "slow", 60.0)]
    assert "12.5" in text and "9.5 (missed)" in text and "60 (missed)" in text
    assert "at most 50 ns" in text and "at least 10" in text


def test_worst_picks_by_direction_in_both_orders():
    assert report.worst({"max": 1}, [3.0, 5.0]) == report.worst({"max": 1}, [5.0, 3.0]) == 5.0
    assert report.worst({"min": 1}, [3.0, 5.0]) == report.worst({"min": 1}, [5.0, 3.0]) == 3.0


def test_corner_with_no_value_is_listed():
    rows, corners = report.read_rows(CONFIG)
    _, missed = report.table(rows, corners, report.read_values("row,where,value\ngain,slow,12\n"))
    assert ("gain", "fast", None) in missed and ("delay", "slow", None) in missed


def test_table_replaces_only_the_marked_part():
    result = report.replace_table(DOCUMENT, "new\n")
    assert "old" not in result and "new" in result and result.endswith("After.\n")


def test_garbled_inputs_fail():
    with pytest.raises(report.ReportError):
        report.read_values("row,where,value\ngain,slow,twelve\n")
    with pytest.raises(report.ReportError):
        report.read_values("name,value\ngain,12\n")
    with pytest.raises(report.ReportError):
        report.read_rows("[[spec]]\nname = 'gain'\nfigure = 'dc.gain'\n")
    with pytest.raises(report.ReportError):
        report.replace_table("no markers\n", "new\n")


SIGMA_CONFIG = CONFIG + """
[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 2
unit = "mV"
corners = ["fast"]
"""


def test_row_at_named_corners_only():
    rows, corners = report.read_rows(SIGMA_CONFIG)
    values = report.read_values(VALUES + 'offset_sigma,"fast, sigma of 8 samples",2.5,mV,schematic\n')
    text, missed = report.table(rows, corners, values)
    assert ("offset_sigma", "fast", 2.5) in missed
    assert not any(name == "offset_sigma" and corner == "slow" for name, corner, _ in missed)
    assert "not run here" in text and "2.5 (missed)" in text


def test_row_at_named_corners_without_value_is_listed():
    rows, corners = report.read_rows(SIGMA_CONFIG)
    _, missed = report.table(rows, corners, report.read_values(VALUES))
    assert ("offset_sigma", "fast", None) in missed

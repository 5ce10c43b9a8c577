import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import tables  # noqa: E402

ROW = {"name": "gain", "min": 15, "unit": "dB"}


def write(path, text):
    path.write_text(text)
    return str(path)


def test_worst_of_a_lower_bound_in_both_orders():
    assert tables.worst(ROW, [("tt", 22.3), ("slow", 21.5)]) == ("slow", 21.5)
    assert tables.worst(ROW, [("slow", 21.5), ("tt", 22.3)]) == ("slow", 21.5)


def test_worst_of_a_window_is_the_farthest_from_its_centre():
    row = {"name": "err", "min": -5, "max": 5}
    assert tables.worst(row, [("a", -1.1), ("b", 1.2)]) == ("b", 1.2)
    assert tables.worst(row, [("b", -1.2), ("a", 1.1)]) == ("b", -1.2)


def test_status_of_met_missed_and_stretch_rows():
    assert tables.status(ROW, 21.5) == "met"
    assert tables.status(ROW, 14.9) == "missed"
    assert tables.status(dict(ROW, stretch=True), 14.9).startswith("missed (stretch")


def test_garbled_values_fail(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nconv_gain,tt,22.x,dB,schematic\n")
    with pytest.raises(tables.TableError, match="no number"):
        tables.read_values(path)


def test_missing_or_headless_values_fail(tmp_path):
    with pytest.raises(tables.TableError, match="missing"):
        tables.read_values(str(tmp_path / "none.csv"))
    path = write(tmp_path / "values.csv", "conv_gain,tt,22.3,dB,schematic\n")
    with pytest.raises(tables.TableError, match="columns"):
        tables.read_values(path)


def test_datasheet_without_markers_is_left_as_it_was(tmp_path):
    path = write(tmp_path / "sheet.md", "# sheet\n")
    with pytest.raises(tables.TableError, match="marker"):
        tables.rewrite(path, ["| a |"], "run")
    assert open(path).read() == "# sheet\n"


def test_table_replaces_only_the_marked_part(tmp_path):
    path = write(tmp_path / "sheet.md", f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n")
    tables.rewrite(path, ["| new |"], "the run")
    text = open(path).read()
    assert text.startswith("head\n") and text.endswith("tail\n")
    assert "| new |" in text and "old" not in text and "Run: the run." in text

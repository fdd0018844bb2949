# ------------------------------------------------------------------------
# test_datasheet_plots.py    known answers for the datasheet figures
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots  # noqa: E402

VALUES = """row,where,value,unit,netlist
function,tt,-0.13,%,schematic
function,slow,0.42,%,schematic
function,fast,-2.5,%,schematic
cutoff,tt sample 1,0.10,%,schematic
cutoff,slow sample 1,0.50,%,schematic
cutoff,slow sample 2,-0.70,%,schematic
cutoff,fast sample 1,-2.9,%,schematic
compare_offset,"tt, 3sigma of 30 samples",-1.28,mV,schematic
compare_offset,"tt, 3sigma of 30 samples",1.13,mV,schematic
track_in_use,tt use=1,0.44,%,schematic
model_code_match,slow,1,,schematic
logic_bench,tt,0,,configured
"""

ROWS = [{"name": "function", "about": "Cutoff error", "min": -3.0, "max": 3.0, "unit": "%"},
        {"name": "compare_offset", "about": "Offset", "min": -1.5, "max": 1.5, "unit": "mV"},
        {"name": "track_in_use", "about": "Tracking", "max": 0.6, "unit": "%"},
        {"name": "model_cutoff", "about": "Model", "min": -1.0, "max": 1.0, "unit": "%"},
        {"name": "model_code_match", "figure": "model.code_diff", "about": "Model code", "max": 1},
        {"name": "logic_bench", "figure": "logic.failures", "about": "Logic", "max": 0}]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return str(path)


def test_corners_kept_apart(tmp_path):
    values = datasheet_plots.read_values(write(tmp_path, VALUES))
    points = datasheet_plots.cutoff_points(values)
    assert points["slow"] == (0.42, [0.50, -0.70])
    assert points["fast"] == (-2.5, [-2.9])
    assert points["tt"] == (-0.13, [0.10])


def test_table_columns(tmp_path):
    values = datasheet_plots.read_values(write(tmp_path, VALUES))
    lines = {line[0]: line for line in datasheet_plots.table_lines(ROWS, values)}
    assert lines["Cutoff error"][3:6] == ("-0.13", "0.42", "-2.5")
    assert lines["Cutoff error"][1] == "at least -3, at most 3"
    assert lines["Offset"][6] == "-1.28 to 1.13 (tt, 3sigma of 30 samples)"
    assert lines["Tracking"][3] == ""
    assert lines["Tracking"][6] == "0.44 (tt use=1)"
    assert lines["Model"][7] == "not measured"
    assert lines["Offset"][7] == "transistors"
    assert lines["Model code"][3:6] == ("", "1", "")
    assert lines["Model code"][7] == "model against transistors"
    assert lines["Logic"][3] == "0"
    assert lines["Logic"][7] == "RTL in Icarus, on the model"


def test_missing_corner_fails(tmp_path):
    text = "\n".join(line for line in VALUES.splitlines() if not line.startswith("cutoff,fast"))
    values = datasheet_plots.read_values(write(tmp_path, text + "\n"))
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.cutoff_points(values)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.read_values(write(tmp_path, VALUES + "function,tt,abc,%,schematic\n"))
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.read_values(str(tmp_path / "none.csv"))


def test_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time a b\n0 1 2\n1e-6 3 4\n")
    data = datasheet_plots.read_columns(str(path), 3)
    assert data[1, 0] == 1e-6 and data[1, 2] == 4
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.read_columns(str(path), 4)
    path.write_text("time a\n0 x\n")
    with pytest.raises(datasheet_plots.DatasheetError):
        datasheet_plots.read_columns(str(path), 2)

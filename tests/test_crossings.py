# ------------------------------------------------------------------------
# test_crossings.py    known answers for the crossings table
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import crossings  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "bank_step"
figure = "bank.step_max_pct"
max = 1.2
unit = "%"

[[spec]]
name = "bank_span"
figure = "bank.span_ratio"
min = 1.6667

[[spec]]
name = "bank_mismatch"
figure = "bank.step_max_pct"
max = 1.2
samples = 5

[[spec]]
name = "bank_step_low"
figure = "bank.step_max_pct"
max = 1.2
at = {vdd = 1.45}

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -60.0
"""

CASES = """
include = "{limits}"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 105

[[corner]]
name = "analog_high"
process = "tt"
vdd = 1.98
temp = 27
params = {{vddd = 1.62}}
"""


def setup(tmp_path, rows):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "crossings.toml"
    config.write_text(CASES.format(limits=limits))
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    log = tmp_path / "run.log"
    log.write_text("tune slow_hot: t_ready_us=12.1, code=41, fc_error_pct=0.5\n")
    return str(config), str(tmp_path / "run"), str(log)


def test_limits_judged_both_ways(tmp_path):
    config, folder, log = setup(tmp_path, [
        "bank_step,slow_hot,1.25,%,configured", "bank_step,analog_high,1.10,%,configured",
        "bank_span,slow_hot,1.70,,configured", "bank_span,analog_high,1.60,,configured",
        "thd,slow_hot,-50,dBc,schematic"])
    values = crossings.read_values(os.path.join(folder, "spec", "values.csv"))
    cases, lines, codes = crossings.table(config, values, crossings.read_codes(open(log).read()))
    judged = {(line[0], line[2]): line[6] for line in lines}
    assert judged[("slow_hot", "bank_step")] == "missed"
    assert judged[("analog_high", "bank_step")] == "met"
    assert judged[("slow_hot", "bank_span")] == "met"
    assert judged[("analog_high", "bank_span")] == "missed"
    assert ("slow_hot", "thd") not in judged
    assert ("slow_hot", "bank_mismatch") not in judged
    assert ("slow_hot", "bank_step_low") not in judged
    assert codes == {"slow_hot": 41, "analog_high": None}
    assert "vddd 1.62 V" in crossings.conditions(cases[1])


def test_missing_value_is_listed(tmp_path):
    config, folder, log = setup(tmp_path, ["bank_step,slow_hot,1.1,%,configured",
                                           "bank_step,analog_high,1.1,%,configured"])
    values = crossings.read_values(os.path.join(folder, "spec", "values.csv"))
    _, lines, _ = crossings.table(config, values, {})
    assert ("slow_hot", "bank", "bank_span", "slow_hot", "", "at least 1.6667", "no value") in lines


def test_case_with_no_value_fails(tmp_path):
    config, folder, log = setup(tmp_path, ["bank_step,slow_hot,1.1,%,configured"])
    assert crossings.main(["crossings", config, folder, log, str(tmp_path / "out.rst")]) == 1


def test_garbled_values_fail(tmp_path):
    config, folder, log = setup(tmp_path, ["bank_step,slow_hot,high,%,configured"])
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(os.path.join(folder, "spec", "values.csv"))


def test_missing_run_fails(tmp_path):
    config, _, log = setup(tmp_path, [])
    assert crossings.main(["crossings", config, str(tmp_path / "none"), log,
                           str(tmp_path / "out.rst")]) == 1

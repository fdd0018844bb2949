# ------------------------------------------------------------------------
# test_logic_bench.py    known answers for the logic bench tally
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench  # noqa: E402

MAIN = ("PASS wake_up_code: code 28, 28 expected from 7 charge windows\n"
        "NOTE code 100000 in window 2, 010000 expected\n"
        "FAIL retune_level_one_tuning: 2 start, 2 ready\n"
        "PASS main_sar_sequence: 0 charge windows off in code or timing\n"
        "SUITE main rc_scale 1.000: 2 passed, 1 failed, 3 unknown\n")
LOW = ("FAIL code_low_end: code 1 at rc_scale 0.600, 0 expected\n"
       "SUITE code_low rc_scale 0.600: 0 passed, 1 failed, 0 unknown\n")


def test_known_tally():
    result = logic_bench.tally([MAIN, LOW], listed={})
    assert result["cases"] == 4
    assert result["failures"] == ["code_low_end", "retune_level_one_tuning"]
    assert result["unknown_outputs"] == 3


def test_unknown_outputs_summed_over_suites():
    low = LOW.replace("0 unknown", "2 unknown")
    assert logic_bench.tally([MAIN, low], listed={})["unknown_outputs"] == 5
    assert logic_bench.tally([low, MAIN], listed={})["unknown_outputs"] == 5


def test_listed_miss_kept_apart():
    result = logic_bench.tally([MAIN, LOW], listed={"code_low_end": "reason"})
    assert result["failures"] == ["retune_level_one_tuning"]
    assert result["misses"] == ["code_low_end"]


def test_listed_case_that_passes_fails():
    result = logic_bench.tally([MAIN], listed={"wake_up_code": "reason"})
    assert "wake_up_code" in result["failures"]
    assert result["misses"] == []


def test_missing_summary_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tally([MAIN, LOW.splitlines()[0]], listed={})


def test_garbled_case_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tally([MAIN.replace("FAIL retune_level_one_tuning:", "FAIL retune level")], listed={})


def test_count_mismatch_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tally([MAIN.replace("2 passed", "3 passed")], listed={})


def test_repeated_case_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tally([LOW, LOW], listed={})

# ------------------------------------------------------------------------
# test_tune_summary.py    known answers for the make tune line
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import tune_summary  # noqa: E402

RUN = ("tune tt: t_ready=1.4003e-05, t_ready_us=12.002, b0=4.6721e-09, code=30, "
       "power_mw=2.087, k_dc=-0.99747, fc_mhz=1.0044, fc_error_pct=-0.4396\n"
       "row function_typical, met on the schematic: -0.4396 % (at least -3, at most 3) at tt\n")


def test_known_line():
    assert tune_summary.summary(RUN) == "code 30, t_ready_us 12.00, fc_error_pct -0.44"


def test_sign_kept():
    text = RUN.replace("fc_error_pct=-0.4396", "fc_error_pct=1.25")
    assert tune_summary.summary(text).endswith("fc_error_pct +1.25")


def test_missing_figure_fails():
    with pytest.raises(tune_summary.SummaryError):
        tune_summary.summary(RUN.replace("code=30, ", ""))


def test_no_run_line_fails(tmp_path):
    log = tmp_path / "tune.log"
    log.write_text("tune tt: ngspice: ERROR\n".replace("tune tt:", "ready never rose"))
    assert tune_summary.main(["tune_summary", str(log)]) == 1


def test_missing_file_fails(tmp_path):
    assert tune_summary.main(["tune_summary", str(tmp_path / "none.log")]) == 1

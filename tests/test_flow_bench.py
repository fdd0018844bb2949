# ------------------------------------------------------------------------
# test_flow_bench.py    known answers for the flow figures
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_bench  # noqa: E402

ROUTE_LOG = ("[INFO DRT-0195] Start 1st optimization iteration.\n"
             "[INFO DRT-0199]   Number of violations = 20.\n"
             "[INFO DRT-0195] Start 3rd guides tiles iteration.\n"
             "[INFO DRT-0199]   Number of violations = 3.\n")

LIBERTY = """library ("sky130_fd_sc_hd__ff_100C_1v95") {
    leakage_power_unit : "1nW";
    default_cell_leakage_power : 0.0000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 2.5;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 10.0;
    }
}
"""

NETLIST = """module tune_ctrl (clk);
 input clk;
 sky130_fd_sc_hd__inv_1 _12_ (.A(a), .Y(b));
 sky130_fd_sc_hd__dfrtp_1 \\count[5]$_DFFE_PN0P_  (.CLK(clk));
 sky130_fd_sc_hd__inv_1 place17 (.A(b), .Y(c));
endmodule
"""


def sta(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


# ---------------------------------------------------------------- violations
def test_last_iteration_counts():
    assert flow_bench.route_violations(ROUTE_LOG) == 3


def test_missing_violation_count_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_drc_report_entries():
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: EOL\n  srcs: net3\n"
    assert flow_bench.drc_report_violations(report) == 2
    assert flow_bench.drc_report_violations("") == 0


# ---------------------------------------------------------------- slack
def test_known_slacks():
    worst = flow_bench.worst_slacks(sta(97.28, 99.02, 0.85, 0.0966))
    assert worst == {"setup": 97.28, "hold": 0.0966}


def test_worst_slack_either_order():
    assert flow_bench.worst_slacks(sta(-1.5, 2.0, 0.3, 0.4))["setup"] == -1.5
    assert flow_bench.worst_slacks(sta(2.0, -1.5, 0.4, 0.3))["setup"] == -1.5
    assert flow_bench.worst_slacks(sta(1, 1, 0.2, -0.05))["hold"] == -0.05
    assert flow_bench.worst_slacks(sta(1, 1, -0.05, 0.2))["hold"] == -0.05


def test_negative_slack_keeps_sign():
    assert flow_bench.worst_slacks(sta(-2.5e-1, 3, 1, 1))["setup"] == -0.25


def test_missing_corner_fails():
    text = "slack slow setup 1.0\nslack slow hold 0.1\nslack fast setup 2.0\n"
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slacks(text)


def test_garbled_slack_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slacks(sta("INF?", 1, 1, 1))


# ---------------------------------------------------------------- leakage
def test_known_leakage():
    leakage = flow_bench.liberty_leakage(LIBERTY)
    cells = flow_bench.netlist_cells(NETLIST)
    assert cells == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfrtp_1": 1}
    assert flow_bench.leakage_nw(cells, leakage) == pytest.approx(15.0)


def test_leakage_unit_scales():
    leakage = flow_bench.liberty_leakage(LIBERTY.replace('"1nW"', '"1pW"'))
    assert leakage["sky130_fd_sc_hd__dfrtp_1"] == pytest.approx(0.01)


def test_missing_leakage_unit_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.liberty_leakage(LIBERTY.replace('leakage_power_unit : "1nW";', ""))


def test_cell_without_leakage_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.liberty_leakage(LIBERTY.replace("cell_leakage_power : 10.0;", ""))


def test_cell_missing_from_liberty_fails():
    cells = flow_bench.netlist_cells(NETLIST.replace("inv_1 place17", "buf_4 place17"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.leakage_nw(cells, flow_bench.liberty_leakage(LIBERTY))


def test_empty_netlist_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.netlist_cells("module tune_ctrl (clk);\nendmodule\n")

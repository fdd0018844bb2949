# ------------------------------------------------------------------------
# test_caps_bench.py    caps bench on stand-in capacitor arrays
# ------------------------------------------------------------------------
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "continuous")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PORTS = "xp xn vgp vgn outp outn vrep vss"

# kit's nominal MIM, 2 fF/um2 with its 0.15 um edge term
UNIT_F = 2e-15 * (22.21 + 0.15) ** 2
UNIT_RATIO = 148 / math.sqrt(16 * 72)


# ------------------------------------------------------------------------
# stand-in arrays and the run
# ------------------------------------------------------------------------
def unit_lines(name, top, bottom, count):
    return [f"x{name}{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21" for k in range(1, count + 1)]


def array(extra=(), ports=PORTS, c2p=16, c2n=16, cx=18, crep=148):
    """cap_core of kit MIM units, with ideal capacitors (name, node, node, farad) beside them."""
    lines = [f".subckt cap_core {ports}"]
    lines += unit_lines("c2p", "vgp", "outp", c2p) + unit_lines("c2n", "vgn", "outn", c2n)
    lines += unit_lines("cxa", "xp", "xn", cx) + unit_lines("cxb", "xn", "xp", cx)
    lines += unit_lines("crep", "vrep", "vss", crep)
    lines += [f"{name} {top} {bottom} {value}" for name, top, bottom, value in extra]
    lines.append(".ends cap_core")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, cells):
    with open(os.path.join(ROOT, "benches", "caps.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    deck = tmp_path / "caps.sp"
    deck.write_text("* caps bench on a stand-in array\n"
                    ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1\n"
                    ".param mismatch_factor=1 sw_mm_cmim=4.7e-3 vdd=1.8\n"
                    f".include {KIT}/parameters_cap_nom.spice\n"
                    f".include {KIT}/models_capacitors.spice\n" + cells + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def expected_error(c2_f, c1_f, crep_f):
    return 100 * (crep_f / math.sqrt(c2_f * c1_f) / UNIT_RATIO - 1)


# ------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------
def test_schematic_array_reads_the_unit_ratio(tmp_path):
    with open(os.path.join(ROOT, "spice", "cap_core.spice")) as handle:
        result, figures = run_bench(tmp_path, handle.read())
    assert figures["ratio_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["crep_pf"] == pytest.approx(148 * UNIT_F * 1e12, rel=1e-5)
    assert figures["c1p_pf"] == pytest.approx(72 * UNIT_F * 1e12, rel=1e-5)
    assert figures["c2n_pf"] == pytest.approx(16 * UNIT_F * 1e12, rel=1e-5)


def test_extra_replica_capacitance_reads_high(tmp_path):
    result, figures = run_bench(tmp_path, array([("cextra", "vrep", "vss", 1.48e-12)]))
    error = expected_error(16 * UNIT_F, 72 * UNIT_F, 148 * UNIT_F + 1.48e-12)
    assert error == pytest.approx(1.0, abs=0.01)
    assert figures["ratio_error_p_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["ratio_error_n_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=1e-4)


def test_x_node_to_ground_counts_once_and_cx_twice(tmp_path):
    extra = [("cxg", "xp", "vss", 0.72e-12), ("cxx", "xn", "xp", 0.36e-12)]
    result, figures = run_bench(tmp_path, array(extra))
    c1p = 72 * UNIT_F + 0.72e-12 + 2 * 0.36e-12
    c1n = 72 * UNIT_F + 2 * 0.36e-12
    assert figures["c1p_pf"] == pytest.approx(c1p * 1e12, rel=1e-5)
    assert figures["c1n_pf"] == pytest.approx(c1n * 1e12, rel=1e-5)
    assert figures["ratio_error_p_pct"] == pytest.approx(expected_error(16 * UNIT_F, c1p, 148 * UNIT_F), abs=1e-4)
    assert figures["ratio_error_n_pct"] == pytest.approx(expected_error(16 * UNIT_F, c1n, 148 * UNIT_F), abs=1e-4)


def test_c2_is_the_capacitance_from_virtual_ground_to_output_only(tmp_path):
    extra = [("cgg", "vgp", "vss", 2e-12), ("cog", "outp", "vss", 2e-12), ("cc2", "vgp", "outp", 0.16e-12)]
    result, figures = run_bench(tmp_path, array(extra))
    assert figures["c2p_pf"] == pytest.approx(16 * UNIT_F * 1e12 + 0.16, rel=1e-5)
    assert figures["c2n_pf"] == pytest.approx(16 * UNIT_F * 1e12, rel=1e-5)


# ------------------------------------------------------------------------
# worse half, in both orders
# ------------------------------------------------------------------------
@pytest.mark.parametrize("side", ["p", "n"])
def test_worse_half_is_reported(tmp_path, side):
    extra = [("cc2", f"vg{side}", f"out{side}", 0.32e-12), ("cxg", "xp", "vss", 0.36e-12)]
    result, figures = run_bench(tmp_path, array(extra))
    c2 = {"p": 16 * UNIT_F, "n": 16 * UNIT_F}
    c2[side] += 0.32e-12
    c1 = {"p": 72 * UNIT_F + 0.36e-12, "n": 72 * UNIT_F}
    errors = {half: expected_error(c2[half], c1[half], 148 * UNIT_F) for half in "pn"}
    worse = max(errors.values(), key=abs)
    assert errors["p"] != pytest.approx(errors["n"], abs=0.1)
    assert figures["ratio_error_p_pct"] == pytest.approx(errors["p"], abs=1e-4)
    assert figures["ratio_error_n_pct"] == pytest.approx(errors["n"], abs=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(worse, abs=1e-4)


# ------------------------------------------------------------------------
# missing or garbled arrays
# ------------------------------------------------------------------------
def assert_no_figure(result, figures):
    assert "ratio_error_pct" not in figures
    assert result.returncode != 0 or "ratio_error_pct failed" in result.stdout


def test_missing_array_fails(tmp_path):
    assert_no_figure(*run_bench(tmp_path, ""))


def test_array_with_a_port_left_off_fails(tmp_path):
    assert_no_figure(*run_bench(tmp_path, array(ports="xp xn vgp vgn outp outn vrep")))


def test_array_without_replica_capacitor_fails(tmp_path):
    result, figures = run_bench(tmp_path, array(crep=0))
    assert_no_figure(result, figures)
    assert "crep_pf failed" in result.stdout


def test_array_without_c2_fails(tmp_path):
    assert_no_figure(*run_bench(tmp_path, array(c2p=0)))

# ------------------------------------------------------------------------
# test_fringe.py    known answers for the perimeter capacitance
# ------------------------------------------------------------------------
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fringe  # noqa: E402

SCHEMATIC = "xr5_1 a s5 vss sky130_fd_pr__res_high_po w=0.35 l=33.53\n"
EXTRACTED = "X7 net_1 x1p_s5 vss sky130_fd_pr__res_high_po_0p35 l=33.53\n"


def halves(text):
    """(node, perimeter in um) of every capacitor that fringe added."""
    found = []
    for line in text.splitlines():
        match = re.fullmatch(r"cf[ab]\S+ (\S+) vss \{([0-9.]+)e-6\*crpfsw_precision_1_1\}", line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def test_schematic_unit_gets_half_perimeter_at_each_end():
    text, count = fringe.add_fringe(SCHEMATIC)
    assert count == 1
    # 33.53 + 2 x 2.08 + 0.35 = 38.04 um at each end
    assert halves(text) == [("a", pytest.approx(38.04)), ("s5", pytest.approx(38.04))]


def test_extracted_variant_takes_width_from_its_name():
    text, count = fringe.add_fringe(EXTRACTED)
    assert count == 1
    assert halves(text) == [("net_1", pytest.approx(38.04)), ("x1p_s5", pytest.approx(38.04))]


def test_wider_variant_counts_its_width():
    text, _ = fringe.add_fringe(EXTRACTED.replace("0p35", "1p41"))
    assert halves(text)[0][1] == pytest.approx(33.53 + 4.16 + 1.41)


def test_variant_with_other_width_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe(EXTRACTED.replace("l=33.53", "w=0.69 l=33.53"))


def test_garbled_length_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe(EXTRACTED.replace("l=33.53", "l=33.5x"))


def test_missing_length_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe(EXTRACTED.replace(" l=33.53", ""))


def test_netlist_without_resistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* no resistor\n.end\n")
    assert fringe.main(["fringe.py", str(source), str(tmp_path / "out.spice")]) == 1


def test_numbers_for_one_corner():
    text, _ = fringe.add_fringe(EXTRACTED, fringe.PER_METRE["low"])
    values = [float(line.split()[3]) for line in text.splitlines() if line.startswith("cf")]
    # 38.04 um x 46.7 pF/m
    assert values == [pytest.approx(1.7765e-15, rel=1e-4)] * 2


def test_unknown_corner_is_refused(tmp_path):
    source = tmp_path / "unit.spice"
    source.write_text(EXTRACTED)
    assert fringe.main(["fringe.py", str(source), str(tmp_path / "out.spice"), "slow"]) == 2

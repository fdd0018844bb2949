# ------------------------------------------------------------------------
# test_core_netlist.py    known answers for the benches' core netlist
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import core_netlist as fringe  # noqa: E402

NETLIST = """* two units
.subckt pair a b vss
xr1 a m vss sky130_fd_pr__res_high_po w=0.35 l=16.28
xr2 m b vss sky130_fd_pr__res_high_po
+ w=0.35 l=16.28
.ends pair
"""


def kit(root, res, cap, value):
    path = root / fringe.CORNER_FILES.format(res=res, cap=cap)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".param\n+ crpf_precision = 1.06e-04\n+ {fringe.COEFFICIENT} = {value} ; F/m\n")


def test_half_perimeter_at_each_end():
    text, count = fringe.add_fringe(NETLIST, 5.04e-11)
    assert count == 2
    caps = [line.split() for line in text.splitlines() if line.startswith("cf")]
    assert [cap[:3] for cap in caps] == [["cfar1", "a", "vss"], ["cfbr1", "m", "vss"],
                                         ["cfar2", "m", "vss"], ["cfbr2", "b", "vss"]]
    # (16.28 + 2 x 2.08 + 0.35) um x 50.4 fF/mm, once per end
    assert float(caps[0][3]) == pytest.approx(1.0478e-15, rel=1e-3)


def test_corner_picks_its_own_file(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "slow"\n'
                      'res = "high"\ncap = "high"\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{config}"\n')
    kit(tmp_path, "typical", "typical", 5.04e-11)
    kit(tmp_path, "high", "high", 5.59e-11)
    found = fringe.corners(str(top))
    assert found == {"tt": ("typical", "typical"), "slow": ("high", "high")}
    assert fringe.coefficient("high", "high", str(tmp_path)) == 5.59e-11
    assert fringe.coefficient("typical", "typical", str(tmp_path)) == 5.04e-11


def test_missing_coefficient_fails(tmp_path):
    path = tmp_path / fringe.CORNER_FILES.format(res="low", cap="low")
    path.parent.mkdir(parents=True)
    path.write_text(".param crpf_precision = 1.06e-04\n")
    with pytest.raises(fringe.FringeError):
        fringe.coefficient("low", "low", str(tmp_path))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(fringe.FringeError):
        fringe.coefficient("nokit", "typical", str(tmp_path))


def test_resistor_without_length_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe("xr1 a b vss sky130_fd_pr__res_high_po w=0.35\n", 5.04e-11)


def test_multiplied_resistor_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe("xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=10 m=2\n", 5.04e-11)


def test_netlist_without_resistor_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", 5.04e-11)


EXTRACTED = "X7 net_1 x1p_s5 vss sky130_fd_pr__res_high_po_0p35 l=16.28\n"


def test_extracted_variant_takes_width_from_its_name():
    text, count = fringe.add_fringe(EXTRACTED, 5.04e-11)
    caps = [line.split() for line in text.splitlines() if line.startswith("cf")]
    assert count == 1
    assert [cap[1] for cap in caps] == ["net_1", "x1p_s5"]
    assert float(caps[0][3]) == pytest.approx(1.0478e-15, rel=1e-3)


def test_wider_variant_counts_its_width():
    text, _ = fringe.add_fringe(EXTRACTED.replace("0p35", "1p41"), 5.04e-11)
    value = float(text.splitlines()[1].split()[3])
    assert value == pytest.approx((16.28 + 4.16 + 1.41) * 5.04e-17, rel=1e-3)


def test_variant_with_other_width_fails():
    with pytest.raises(fringe.FringeError):
        fringe.add_fringe(EXTRACTED.replace("l=16.28", "w=0.69 l=16.28"), 5.04e-11)


def test_output_without_corner_is_refused(tmp_path):
    source = tmp_path / "unit.spice"
    source.write_text(EXTRACTED)
    assert fringe.main(["core_netlist.py", str(source), str(tmp_path / "out.spice"), "x.toml"]) == 2


def test_one_file_for_each_corner(tmp_path, monkeypatch):
    source = tmp_path / "unit.spice"
    source.write_text(EXTRACTED)
    config = tmp_path / "limits.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "fast"\n'
                      'res = "low"\ncap = "low"\n')
    kit(tmp_path, "typical", "typical", 5.04e-11)
    kit(tmp_path, "low", "low", 4.67e-11)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    pattern = str(tmp_path / "out" / "{corner}" / "core.spice")
    assert fringe.main(["core_netlist.py", str(source), pattern, str(config)]) == 0
    fast = (tmp_path / "out" / "fast" / "core.spice").read_text()
    assert "4.670e-11" in fast.splitlines()[0]
    assert float(fast.splitlines()[2].split()[3]) == pytest.approx(20.79 * 4.67e-17, rel=1e-3)


FINGERS = """X1 s5 c5 b vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=1.015 ps=7.29 w=7 l=0.35
X2 b c5 s5 vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X3 s4 c4 b vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X4 s5 c5 b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=7 as=1 ps=7 w=7 l=0.5
"""


def test_fingers_in_parallel_merge():
    lines = fringe.merge_fingers(FINGERS.splitlines())
    assert len(lines) == 3
    first = lines[0].split()
    values = dict(field.split("=") for field in first[6:])
    assert first[1:5] == ["s5", "c5", "b", "vss"]
    assert float(values["w"]) == 14 and values["nf"] == "2"
    # s5 holds 2.03 + 1.015 of diffusion, b holds 1.015 + 1.015
    assert float(values["ad"]) == pytest.approx(3.045)
    assert float(values["as"]) == pytest.approx(2.03)
    assert float(values["pd"]) == pytest.approx(21.87)
    assert "l=0.5" in lines[2] and "nf=1" in lines[2]


def test_dummy_wholly_on_one_net_is_left_out():
    lines = fringe.merge_fingers([
        "X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.44 pd=8.72 as=89.37 ps=544.04 w=4 l=0.5",
        "X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.08 pd=6.36 as=50.2 ps=300.1 w=6 l=0.2",
        "X3 vss ib vom vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5",
        "X4 vom vss vss vss sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=0.5"])
    assert [line.split()[0] for line in lines] == ["X3", "X4"]


def test_device_without_junctions_is_refused():
    with pytest.raises(fringe.FringeError):
        fringe.merge_fingers(["X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"])


def test_suffixed_numbers_are_read():
    assert fringe.spice_number("1.0795k") == pytest.approx(1079.5)
    assert fringe.spice_number("3meg") == pytest.approx(3e6)
    with pytest.raises(fringe.FringeError):
        fringe.spice_number("1.2x")


# Four fingers of one dummy cell on vrep as Magic writes them, the first holding the
# whole net's diffusion (here 60 um2) on its source.
DUMMY = """X1 vrep cb4 vrep vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=60 ps=400 w=7 l=0.35
X2 vrep cb4 vrep vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=0 ps=0 w=7 l=0.35
X3 vrep cb4 vrep vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=0 ps=0 w=7 l=0.35
X4 vrep cb4 vrep vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=0 ps=0 w=7 l=0.35
X5 vrep c4 s4 vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=1.015 ps=7.29 w=7 l=0.35
"""


def junction_values(line):
    return {key: float(value) for key, value in
            (field.split("=") for field in line.split()[6:]) if key in ("ad", "as", "pd", "ps")}


def test_dummy_takes_its_drawn_strips_once():
    lines = fringe.merge_fingers(DUMMY.splitlines())
    dummy = junction_values(lines[0])
    # five strips of 0.29 x 7 um: two drains, three sources
    assert dummy["ad"] == pytest.approx(4.06)
    assert dummy["as"] == pytest.approx(6.09)
    assert dummy["pd"] == pytest.approx(29.16)
    assert dummy["ps"] == pytest.approx(43.74)
    assert "nf=4" in lines[0] and "w=28" in lines[0]
    # a switch beside it keeps Magic's own figures
    assert junction_values(lines[1]) == pytest.approx({"ad": 2.03, "as": 1.015, "pd": 14.58, "ps": 7.29})


def test_dummy_answer_does_not_follow_the_finger_order():
    fingers = DUMMY.splitlines()[:4]
    forward = fringe.merge_fingers(fingers)[0]
    backward = fringe.merge_fingers(list(reversed(fingers)))[0]
    assert junction_values(forward) == junction_values(backward)
    assert junction_values(backward)["as"] == pytest.approx(6.09)


def test_switch_answer_does_not_follow_the_terminal_order():
    switch = DUMMY.splitlines()[4]
    turned = "X5 s4 c4 vrep vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=2.03 ps=14.58 w=7 l=0.35"
    first = fringe.merge_fingers([switch, turned])[0].split()
    second = fringe.merge_fingers([turned, switch])[0].split()
    area = {first[1]: junction_values(" ".join(first))["ad"],
            first[3]: junction_values(" ".join(first))["as"]}
    assert area == {"vrep": pytest.approx(4.06), "s4": pytest.approx(2.03)}
    assert {second[1]: junction_values(" ".join(second))["ad"],
            second[3]: junction_values(" ".join(second))["as"]} == area


def test_dummy_of_unequal_fingers_fails():
    fingers = DUMMY.splitlines()[:4]
    fingers[2] = fingers[2].replace("w=7", "w=3.5")
    with pytest.raises(fringe.FringeError):
        fringe.merge_fingers(fingers)


def test_dummy_drain_that_is_not_a_strip_fails():
    fingers = DUMMY.splitlines()[:4]
    fingers[1] = fingers[1].replace("ad=1.015", "ad=1.4")
    with pytest.raises(fringe.FringeError):
        fringe.merge_fingers(fingers)


def test_garbled_dummy_area_fails():
    fingers = DUMMY.splitlines()[:4]
    fingers[3] = fingers[3].replace("ad=1.015", "ad=1.0x5")
    with pytest.raises(fringe.FringeError):
        fringe.merge_fingers(fingers)

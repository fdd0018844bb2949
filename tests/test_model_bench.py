# ------------------------------------------------------------------------
# test_model_bench.py    known answers for the model and its fits
# ------------------------------------------------------------------------
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402

R_SWITCH = 25.0
G_FIXED = 1.6e-4
R_UNIT = 17.2e3


def bank_figures(r_switch=R_SWITCH):
    figures = {"r_switch": r_switch}
    for bank in ("lpf", "rep"):
        figures[f"g_{bank}_0"] = G_FIXED
        for k in range(6):
            section = 2 ** (5 - k) * (R_UNIT + r_switch)
            figures[f"g_{bank}_{2 ** k}"] = G_FIXED + 1 / section
    return figures


def typical_params():
    params = model_bench.bank_params(bank_figures())
    params.update({"c_rep": 150e-12, "c_rep_step": 0.0, "vdda": 1.8, "vhalf": 0.9, "v_offset": 0.0,
                   "t_delay": 6e-9, "t_dis": 1e-9, "a0": 1e9, "gbw_hz": 1e15, "f_p2_hz": 1e15,
                   "c2": 16e-12, "cx": 36e-12, "f_tone": 1e6, "temp": 27.0})
    return params


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_bench.compile_model(str(tmp_path_factory.mktemp("model")))


# ------------------------------------------------------------------------
# figure reading
# ------------------------------------------------------------------------
def test_read_figures_takes_the_last_value():
    text = "a = 1\nnoise\nb   =  2.5e-3\na = 3\n"
    assert model_bench.read_figures(text, ["a", "b"]) == {"a": 3.0, "b": 2.5e-3}


@pytest.mark.parametrize("text", ["", "a = 1\n", "a = 1\nb = x\n", "a = 1\nb = nan\n", "a = 1\nb =\n"])
def test_read_figures_missing_or_garbled(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(text, ["a", "b"])


# ------------------------------------------------------------------------
# bank
# ------------------------------------------------------------------------
def test_bank_sections_known_answer():
    params = model_bench.bank_params(bank_figures())
    assert params["lpf_g_fixed"] == pytest.approx(G_FIXED, rel=1e-12)
    for k in range(6):
        assert params[f"rep_r_section{k}"] == pytest.approx(2 ** (5 - k) * R_UNIT, rel=1e-9)
    expected = G_FIXED + sum(1 / (2 ** (5 - k) * (R_UNIT + R_SWITCH)) for k in (0, 2, 5))
    assert model_bench.bank_conductance(params, "lpf", 0b100101) == pytest.approx(expected, rel=1e-12)


def test_bank_section_below_fixed_part_fails():
    figures = bank_figures()
    figures["g_lpf_4"] = G_FIXED - 1e-6
    with pytest.raises(model_bench.BenchError):
        model_bench.bank_params(figures)


def test_bank_negative_switch_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.bank_params(bank_figures(r_switch=-R_SWITCH))


# ------------------------------------------------------------------------
# replica
# ------------------------------------------------------------------------
def replica_figures(bank, capacitance, offset=0.0, slope_v_ns=1e-3):
    figures = {"v_offset": offset}
    for code in model_bench.REPLICA_CODES:
        charge = capacitance[code] / model_bench.bank_conductance(bank, "rep", code) * math.log(2)
        figures.update({f"t_dis_ns_{code}": 1.0, f"t_charge_ns_{code}": charge * 1e9,
                        f"t_comp_ns_{code}": 6.0, f"vhalf_{code}": 0.9, f"slope_v_ns_{code}": slope_v_ns})
    return figures


def test_replica_capacitance_known_answer():
    bank = model_bench.bank_params(bank_figures())
    params = model_bench.replica_params(replica_figures(bank, {0: 150e-12, 63: 152e-12}), bank, 1.8)
    assert params["c_rep"] == pytest.approx(150e-12, rel=1e-9)
    assert params["c_rep_step"] == pytest.approx(2e-12 / 63, rel=1e-6)
    assert params["t_dis"] == pytest.approx(1e-9, rel=1e-9)
    assert params["t_delay"] == pytest.approx(6e-9 + model_bench.ADC_BRIDGE_DELAY, rel=1e-9)


def test_replica_offset_takes_its_ramp_time_from_the_delay():
    bank = model_bench.bank_params(bank_figures())
    figures = replica_figures(bank, {0: 150e-12, 63: 150e-12}, offset=1e-3, slope_v_ns=1e-3)
    params = model_bench.replica_params(figures, bank, 1.8)
    assert params["t_delay"] == pytest.approx(5e-9 + model_bench.ADC_BRIDGE_DELAY, rel=1e-9)


def test_replica_threshold_outside_supply_fails():
    bank = model_bench.bank_params(bank_figures())
    figures = replica_figures(bank, {0: 150e-12, 63: 150e-12})
    figures["vhalf_0"] = figures["vhalf_63"] = 1.9
    with pytest.raises(model_bench.BenchError):
        model_bench.replica_params(figures, bank, 1.8)


# ------------------------------------------------------------------------
# op-amp
# ------------------------------------------------------------------------
def opamp_figures(a0, gbw_hz, f_p2_hz, tone_hz=1e6):
    s = 2j * math.pi * tone_hz
    wp1 = 2 * math.pi * gbw_hz / a0
    gain = a0 / ((1 + s / wp1) * (1 + s / (2 * math.pi * f_p2_hz)))
    return {"a0": a0, "amp_re": gain.real, "amp_im": gain.imag, "c_unit": 1e-12}


def test_opamp_poles_known_answer():
    params = model_bench.opamp_params(opamp_figures(1000.0, 300e6, 50e6))
    assert params["gbw_hz"] == pytest.approx(300e6, rel=1e-6)
    assert params["f_p2_hz"] == pytest.approx(50e6, rel=1e-6)


def test_opamp_gain_with_leading_phase_fails():
    figures = opamp_figures(1000.0, 300e6, 50e6)
    figures["amp_im"] = -figures["amp_im"]
    with pytest.raises(model_bench.BenchError):
        model_bench.opamp_params(figures)


# ------------------------------------------------------------------------
# capacitor counts
# ------------------------------------------------------------------------
def test_capacitor_counts_of_the_filter():
    assert model_bench.capacitor_counts("spice/cap_core.spice") == (16, 36)


def write_array(tmp_path, monkeypatch, lines):
    deck = tmp_path / "spice" / "cap_core.spice"
    deck.parent.mkdir()
    deck.write_text(".subckt cap_core xp xn vgp vgn outp outn vrep vss\n" + "".join(
        f"{line} sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21\n" if "=" not in line else line + "\n"
        for line in lines) + ".ends cap_core\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path))


def test_capacitor_counts_take_cx_in_both_orientations(tmp_path, monkeypatch):
    write_array(tmp_path, monkeypatch, ["xc2p1 vgp outp", "xc2n1 vgn outn", "xcxa1 xp xn", "xcxa2 xp xn",
                                        "xcxb1 xn xp", "xcrep1 vrep vss"])
    assert model_bench.capacitor_counts("spice/cap_core.spice") == (1, 3)


def test_capacitor_counts_without_cx_fails(tmp_path, monkeypatch):
    write_array(tmp_path, monkeypatch, ["xc2p1 vgp outp", "xc2n1 vgn outn"])
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitor_counts("spice/cap_core.spice")


def test_capacitor_counts_with_unequal_c2_fails(tmp_path, monkeypatch):
    write_array(tmp_path, monkeypatch, ["xc2p1 vgp outp", "xc2p2 vgp outp", "xc2n1 vgn outn", "xcxa1 xp xn"])
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitor_counts("spice/cap_core.spice")


def test_capacitor_counts_with_a_unit_of_another_size_fails(tmp_path, monkeypatch):
    write_array(tmp_path, monkeypatch, ["xc2p1 vgp outp", "xc2n1 vgn outn", "xcxa1 xp xn",
                                        "xcxa2 xp xn sky130_fd_pr__cap_mim_m3_1 w=20 l=20"])
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitor_counts("spice/cap_core.spice")


def array_figures(c2p, c2n, c1p, c1n):
    return {"c2p_array": c2p, "c2n_array": c2n, "c1p_array": c1p, "c1n_array": c1n}


def test_array_capacitances_known_answer():
    c2, cx = model_bench.array_capacitances(array_figures(16.2e-12, 16.0e-12, 73.0e-12, 72.6e-12), 16e-12, 36e-12)
    assert c2 == pytest.approx(16.1e-12, rel=1e-12)
    assert cx == pytest.approx(36.4e-12, rel=1e-12)


@pytest.mark.parametrize("broken", ["c2p_array", "c2n_array", "c1p_array", "c1n_array"])
def test_array_half_far_from_its_units_fails(broken):
    figures = array_figures(16e-12, 16e-12, 72e-12, 72e-12)
    figures[broken] *= 1.06
    with pytest.raises(model_bench.BenchError):
        model_bench.array_capacitances(figures, 16e-12, 36e-12)


def test_array_with_negative_capacitance_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.array_capacitances(array_figures(-16e-12, 16e-12, 72e-12, 72e-12), 16e-12, 36e-12)


def test_array_missing_a_half_fails():
    figures = array_figures(16e-12, 16e-12, 72e-12, 72e-12)
    del figures["c1n_array"]
    with pytest.raises(KeyError):
        model_bench.array_capacitances(figures, 16e-12, 36e-12)


# ------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------
def test_model_cutoff_of_an_ideal_butterworth(image):
    params = typical_params()
    for k in range(6):
        params[f"lpf_r_section{k}"] = 1e15
    figures, by_code = model_bench.run_model(image, params, ["+all_codes"])
    c1 = 2 * params["cx"]
    expected = params["lpf_g_fixed"] / (2 * math.pi * math.sqrt(c1 * params["c2"]))
    assert figures["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert by_code[0] * 1e6 == pytest.approx(expected, rel=2e-4)
    assert by_code[63] == pytest.approx(by_code[0], rel=1e-9)


def test_model_finite_bandwidth_lowers_the_cutoff(image):
    ideal = typical_params()
    finite = {**ideal, "a0": 1e4, "gbw_hz": 100e6}
    _, fast = model_bench.run_model(image, ideal, ["+all_codes"])
    _, slow = model_bench.run_model(image, finite, ["+all_codes"])
    shift = (slow[32] / fast[32] - 1) * 100
    assert -1.5 < shift < -0.3


def test_model_sar_ends_on_the_largest_late_code(image):
    params = typical_params()
    window = 500e-9

    def crossing(code):
        g = model_bench.bank_conductance(params, "rep", code)
        return params["t_dis"] + params["c_rep"] / g * math.log(2) + params["t_delay"]

    for c_rep in (120e-12, 150e-12, 175e-12):
        params["c_rep"] = c_rep
        expected = max([code for code in range(64) if crossing(code) >= window], default=0)
        figures, _ = model_bench.run_model(image, params)
        assert int(figures["code"]) == expected


def test_model_larger_rc_takes_a_larger_code(image):
    params = typical_params()
    low, _ = model_bench.run_model(image, {**params, "rc_scale": 0.9})
    high, _ = model_bench.run_model(image, {**params, "rc_scale": 1.1})
    assert high["code"] > low["code"]
    assert low["fc_mhz"] == pytest.approx(high["fc_mhz"], rel=0.03)


def test_transistor_run_without_waveforms_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_transistors(str(tmp_path / "nothing.spice"), str(tmp_path / "nothing.spice"),
                                    str(tmp_path))


def test_cosim_image_linked_in_lower_case(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    text = '.model tune_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/Tune.vvp"]\n'
    linked = model_bench.link_cosim(text, str(folder))
    assert linked == '.model tune_ctrl d_cosim simulation="ivlng" sim_args=["./tune.vvp"]\n'
    assert os.readlink(folder / "tune.vvp") == os.path.join(model_bench.ROOT, "build/rtl/Tune.vvp")
    assert model_bench.link_cosim(".model other d_cosim\n", str(folder)) == ".model other d_cosim\n"

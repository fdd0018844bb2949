# ------------------------------------------------------------------------
# test_track_spread.py    known answers for the track figures
# ------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import track_spread  # noqa: E402


def ideal(code, error=0.0):
    """A bank with 1.15 % steps from 0.75 of target; RC falls as the code rises."""
    conductance = 0.75 * (1 + 0.0115 * code) / (0.75 * (1 + 0.0115 * 29))
    crossing = 490e-9 / conductance
    cutoff = 1.0e6 * conductance * (1 + error)
    return crossing, crossing + 10e-9, cutoff, 1.0


def in_use(code, error=0.0):
    """The same bank with every capacitor scaled so that the cutoff is 1 MHz."""
    crossing, output, cutoff, _ = ideal(code)
    scale = cutoff / 1.0e6
    return crossing * scale, output * scale, 1.0e6 * (1 + error), scale


def write(folder, rows):
    with open(os.path.join(folder, "track_replica.txt"), "w") as replica, \
            open(os.path.join(folder, "track_filter.txt"), "w") as lowpass:
        for code, (crossing, output, cutoff, scale) in rows.items():
            replica.write(f"{code} {crossing:.6e} {output:.6e}\n")
            lowpass.write(f"{code} {cutoff:.6e} {scale:.6g}\n")


def test_perfect_tracking_has_no_spread(tmp_path):
    write(tmp_path, {code: ideal(code) for code in range(64)})
    result = track_spread.figures(track_spread.read_codes(str(tmp_path)))
    assert result["spread_pct"] == pytest.approx(0.0, abs=1e-3)
    assert result["code_1mhz"] == 29
    assert result["code_sar"] == 29


def test_spread_is_peak_to_peak(tmp_path):
    rows = {code: ideal(code) for code in range(64)}
    rows[15] = ideal(15, error=+0.004)
    rows[32] = ideal(32, error=-0.002)
    write(tmp_path, rows)
    result = track_spread.figures(track_spread.read_codes(str(tmp_path)))
    assert result["spread_pct"] == pytest.approx(0.6, abs=0.01)


def test_sar_code_is_largest_late_code(tmp_path):
    rows = {code: ideal(code) for code in range(64)}
    write(tmp_path, rows)
    result = track_spread.figures(track_spread.read_codes(str(tmp_path)))
    late = [code for code in range(64) if rows[code][1] >= 500e-9]
    assert result["code_sar"] == max(late)
    assert result["fc_sar_error_pct"] == pytest.approx((rows[max(late)][2] / 1e6 - 1) * 100)


def test_all_early_fails(tmp_path):
    write(tmp_path, {code: (100e-9, 110e-9, 1e6, 1.0) for code in range(64)})
    assert track_spread.main([str(tmp_path)]) == 1


def test_failed_measure_fails(tmp_path):
    rows = {code: ideal(code) for code in range(64)}
    rows[40] = (-1.0, -1.0, 1e6, 1.0)
    write(tmp_path, rows)
    assert track_spread.main([str(tmp_path)]) == 1


def test_missing_code_fails(tmp_path):
    rows = {code: ideal(code) for code in range(63)}
    write(tmp_path, rows)
    assert track_spread.main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write(tmp_path, {code: ideal(code) for code in range(64)})
    with open(tmp_path / "track_filter.txt", "a") as handle:
        handle.write("64 x\n")
    assert track_spread.main([str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert track_spread.main([str(tmp_path)]) == 1


def test_missing_filter_record_fails(tmp_path):
    write(tmp_path, {code: ideal(code) for code in range(64)})
    os.remove(tmp_path / "track_filter.txt")
    assert track_spread.main([str(tmp_path)]) == 1


def test_in_use_spread_and_scales(tmp_path):
    rows = {code: in_use(code) for code in range(64)}
    rows[7] = in_use(7, error=-0.003)
    rows[8] = in_use(8, error=+0.002)
    write(tmp_path, rows)
    result = track_spread.figures(track_spread.read_codes(str(tmp_path)))
    assert result["spread_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["scale_min"] == pytest.approx(ideal(0)[2] / 1e6, rel=1e-5)
    assert result["scale_max"] == pytest.approx(ideal(63)[2] / 1e6, rel=1e-5)
    assert "code_sar" not in result


def test_missing_scale_column_fails(tmp_path):
    write(tmp_path, {code: ideal(code) for code in range(64)})
    lines = open(tmp_path / "track_filter.txt").read().splitlines()
    with open(tmp_path / "track_filter.txt", "w") as handle:
        handle.write("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
    assert track_spread.main([str(tmp_path)]) == 1


def test_in_use_cutoff_off_target_fails(tmp_path):
    rows = {code: in_use(code) for code in range(64)}
    rows[20] = in_use(20, error=0.015)
    write(tmp_path, rows)
    assert track_spread.main([str(tmp_path)]) == 1

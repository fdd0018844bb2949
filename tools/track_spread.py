#!/usr/bin/env python3
# ------------------------------------------------------------------------
# track_spread.py    replica against filter over all codes
# ------------------------------------------------------------------------
"""Read the track bench's per-code record and print its figures.

Each line of track_replica.txt holds: code, replica crossing time (vrep reaches vhalf after the
discharge is released, s), comparator output time (s). Each line of track_filter.txt holds:
code, lpf -3 dB cutoff (Hz), and the factor applied to every 1 pF MIM unit at that code (1 at
the corner's own capacitors; in use, the factor that brings the cutoff to 1 MHz).

    python3 tools/track_spread.py [RUN_FOLDER]      default: $SIGNOFF_DIR
"""
import os
import sys

import post_run

SAMPLE_S = 500e-9
TARGET_HZ = 1.0e6
CODES = 64
IN_USE_BAND = 0.01


class TrackError(Exception):
    pass


def read_table(path, width):
    if not os.path.exists(path):
        raise TrackError(f"{path}: missing")
    table = {}
    for number, line in enumerate(open(path), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TrackError(f"{path}:{number}: garbled line: {line.strip()}")
        if len(values) != width or any(value <= 0 for value in values[1:]):
            raise TrackError(f"{path}:{number}: a measure failed: {line.strip()}")
        code = int(values[0])
        if code in table:
            raise TrackError(f"{path}:{number}: code {code} twice")
        table[code] = values[1:]
    if sorted(table) != list(range(CODES)):
        raise TrackError(f"{path}: {len(table)} codes of {CODES}")
    return table


def read_codes(folder):
    """{code: (crossing, output, cutoff, scale)} from the two records of a run folder."""
    replica = read_table(os.path.join(folder, "track_replica.txt"), 3)
    lowpass = read_table(os.path.join(folder, "track_filter.txt"), 3)
    return {code: (*replica[code], *lowpass[code]) for code in range(CODES)}


def figures(record):
    """Spread of crossing time times cutoff. The SAR's code and its cutoff error are given
    only at the corner's own capacitors, where the cutoff moves with the code."""
    products = [record[code][0] * record[code][2] for code in range(CODES)]
    mean = sum(products) / CODES
    scales = [record[code][3] for code in range(CODES)]
    result = {
        "spread_pct": (max(products) - min(products)) / mean * 100.0,
        "scale_min": min(scales),
        "scale_max": max(scales),
    }
    if any(scale != 1.0 for scale in scales):
        away = [code for code in range(CODES) if abs(record[code][2] / TARGET_HZ - 1.0) > IN_USE_BAND]
        if away:
            raise TrackError(f"in use, the cutoff is more than 1 % from 1 MHz at codes {away}")
        return result
    late = [code for code in range(CODES) if record[code][1] >= SAMPLE_S]
    if not late:
        raise TrackError("the comparator fires before the sample at every code")
    code_sar = max(late)
    code_target = min(range(CODES), key=lambda code: abs(record[code][2] - TARGET_HZ))
    result.update({
        "code_sar": code_sar,
        "code_1mhz": code_target,
        "fc_sar_error_pct": (record[code_sar][2] / TARGET_HZ - 1.0) * 100.0,
        "t_cross_ns": record[code_sar][0] * 1e9,
    })
    return result


FORMATS = [("spread_pct", "{:.4f}"), ("scale_min", "{:.5f}"), ("scale_max", "{:.5f}"),
           ("code_sar", "{}"), ("code_1mhz", "{}"), ("fc_sar_error_pct", "{:.4f}"),
           ("t_cross_ns", "{:.3f}")]


def printed(folder):
    result = figures(read_codes(folder))
    return [(name, text.format(result[name])) for name, text in FORMATS if name in result]


def main(argv=None):
    return post_run.main("track_spread", printed, TrackError, argv)


if __name__ == "__main__":
    sys.exit(main())

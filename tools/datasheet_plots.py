#!/usr/bin/env python3
# ------------------------------------------------------------------------
# datasheet_plots.py    datasheet curves and figure table from a run
# ------------------------------------------------------------------------
"""Usage: datasheet_plots.py CONFIG RUN_FOLDER DOC_FOLDER RUN_NAME"""
import csv
import os
import sys

import numpy

import configs

CORNERS = ["tt", "slow", "fast"]
RESPONSE_CODES = [0, 32, 63]
SOURCES = {"schematic": "transistors", "configured": "transistors, core alone",
           "model": "model"}
# Command benches that simulate no netlist, named by what they run on
BENCH_SOURCES = {"logic": "RTL in Icarus, on the model", "flow": "routed logic, stock flow"}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------
# run outputs
# ------------------------------------------------------------------------
def read_values(path):
    """{(row, where): [(value, unit, netlist), ...]} from a run's values.csv."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}")
    if not records:
        raise DatasheetError(f"{path}: no values")
    values = {}
    for record in records:
        try:
            value = float(record["value"])
            key = (record["row"], record["where"])
            values.setdefault(key, []).append((value, record["unit"], record["netlist"]))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable line {record}")
    return values


def read_columns(path, count):
    """The numeric columns of a wrdata file with a header line."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise DatasheetError(f"{path}: {error}")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise DatasheetError(f"{path}: unreadable line {line!r}")
    if not rows or any(len(row) < count for row in rows):
        raise DatasheetError(f"{path}: fewer than {count} columns or no data")
    return numpy.array(rows)


def cutoff_points(values):
    """{corner: (nominal, [samples])} of the tuned cutoff error in %."""
    points = {}
    for corner in CORNERS:
        nominal = values.get(("function", corner))
        samples = [entries[0][0] for (row, where), entries in values.items()
                   if row == "cutoff" and where.split()[0] == corner]
        if nominal is None or not samples:
            raise DatasheetError(f"no cutoff figures at {corner}")
        points[corner] = (nominal[0][0], samples)
    return points


# ------------------------------------------------------------------------
# figure table
# ------------------------------------------------------------------------
def limit_text(row):
    return configs.limit_text(row) or "none"


def table_lines(rows, values):
    """Each row's figure at tt, slow and fast, and at its own conditions."""
    lines = []
    for row in rows:
        found = {where: entries for (name, where), entries in values.items()
                 if name == row["name"]}
        netlists = sorted({entry[2] for entries in found.values() for entry in entries})
        cells = []
        for corner in CORNERS:
            entries = found.pop(corner, None)
            cells.append(f"{entries[0][0]:.4g}" if entries else "")
        other = []
        for where, entries in sorted(found.items()):
            figures = " to ".join(f"{value:.4g}" for value, _, _ in entries)
            other.append(f"{figures} ({where})")
        source = ", ".join(SOURCES.get(netlist, netlist) for netlist in netlists)
        bench = row.get("figure", "").split(".")[0]
        if source and bench == "model":
            source = f"model against {source}"
        elif source and bench in BENCH_SOURCES:
            source = BENCH_SOURCES[bench]
        lines.append((row.get("about", row["name"]), limit_text(row), row.get("unit", ""),
                      *cells, "; ".join(other), source or "not measured"))
    return lines


def rst_table(lines, run_name):
    out = [f".. Written by tools/datasheet_plots.py from {run_name}. Do not edit.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Parameter", "     - Limit", "     - Unit", "     - tt", "     - slow",
           "     - fast", "     - Other conditions", "     - Source"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------
# curves
# ------------------------------------------------------------------------
def plot_cutoff(points, path, run_name):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for index, corner in enumerate(CORNERS):
        nominal, samples = points[corner]
        axes.plot([index] * len(samples), samples, "o", color="tab:blue", ms=4)
        axes.plot([index], [nominal], "s", color="tab:red", ms=6)
    axes.axhline(3, color="grey", ls="--")
    axes.axhline(-3, color="grey", ls="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylabel("tuned cutoff error (%)")
    axes.set_title(f"nominal (square) and mismatch samples, {run_name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_response(curves, path, run_name):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for code, data in curves.items():
        axes.semilogx(data[:, 0], data[:, -1], label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-30, 5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"lpf at tt, corner's own capacitors, {run_name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_wakeup(data, path, run_name):
    import matplotlib.pyplot as plt
    time_us = data[:, 0] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(5, 4.5), dpi=100, sharex=True)
    axes[0].plot(time_us, data[:, 1], label="pd")
    axes[0].plot(time_us, data[:, 5], label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].plot(time_us, data[:, 2], lw=0.6, label="vrep")
    axes[1].plot(time_us, data[:, 3], label="vhalf")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="upper left")
    axes[2].step(time_us, data[:, 4], where="post")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"tune bench at tt, {run_name}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------
def main(argv):
    if len(argv) != 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    config, run, doc, run_name = argv[1:]
    spec = os.path.join(run, "spec")
    try:
        _, rows = configs.load(config)
        values = read_values(os.path.join(spec, "values.csv"))
        points = cutoff_points(values)
        curves = {code: read_columns(os.path.join(spec, "track", "tt",
                                                  f"track_response_{code}.txt"), 2)
                  for code in RESPONSE_CODES}
        wake = read_columns(os.path.join(spec, "tune", "tt", "tune_wake.txt"), 6)
        with open(os.path.join(doc, "datasheet_figures.rst"), "w") as handle:
            handle.write(rst_table(table_lines(rows, values), run_name))
        plot_cutoff(points, os.path.join(doc, "cutoff_error.png"), run_name)
        plot_response(curves, os.path.join(doc, "response.png"), run_name)
        plot_wakeup(wake, os.path.join(doc, "wakeup.png"), run_name)
    except (OSError, DatasheetError, configs.ConfigError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

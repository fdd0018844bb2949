#!/usr/bin/env python3
# ------------------------------------------------------------------------
# crossings.py    crossing runs into doc/crossings.rst
# ------------------------------------------------------------------------
"""Write the crossings table from one signoff sim run over the crossing corners.

    python3 tools/crossings.py CONFIG RUN_FOLDER LOG OUT

CONFIG is crossings/crossings.toml, RUN_FOLDER the --out folder of the run (its
spec/values.csv is read), LOG the run's printed output (for the tune bench's code).
"""
import csv
import os
import re
import sys

import configs

BENCHES = ["bank", "loop", "compare", "startup", "standby", "opamp_start", "tune"]
LOCKED_CORNERS = {"tt", "slow", "fast"}


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------
# configuration
# ------------------------------------------------------------------------
def load(config):
    try:
        return configs.load(config)
    except configs.ConfigError as error:
        raise CrossingError(str(error))


def conditions(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typical')}"
    vddd = corner.get("params", {}).get("vddd", corner["vdd"])
    return (f"{corner['process']}, vdda {corner['vdd']:.2f} V, vddd {vddd:.2f} V, "
            f"{corner['temp']} C, passives {passives}")


# ------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------
def read_values(path):
    """{(row, where): value} from signoff's values.csv."""
    if not os.path.exists(path):
        raise CrossingError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise CrossingError(f"{path}:{number}: garbled line {record}")
    return values


def read_codes(log_text):
    """{case: code} from the tune bench's lines of the printed output."""
    codes = {}
    for case, figures in re.findall(r"^tune (\S+?):(.*)$", log_text, re.MULTILINE):
        match = re.search(r"\bcode=([-+0-9.eE]+)", figures)
        if match:
            codes[case] = int(float(match.group(1)))
    return codes


def status(row, value):
    if value is None:
        return "no value"
    low, high = row.get("min"), row.get("max")
    met = (low is None or value >= low) and (high is None or value <= high)
    word = "met" if met else "missed"
    return word + (" (stretch)" if row.get("stretch") else "")


def limit_text(row):
    text = configs.limit_text(row)
    return text + (f" {row['unit']}" if row.get("unit") and text else "")


def table(config, values, codes):
    corners, rows = load(config)
    cases = [corner for corner in corners if corner["name"] not in LOCKED_CORNERS]
    if not cases:
        raise CrossingError(f"{config}: no crossing corner")
    lines = []
    for corner in cases:
        name = corner["name"]
        for row in rows:
            bench = row["figure"].split(".")[0]
            if bench not in BENCHES or "samples" in row or "vdd" in row.get("at", {}):
                continue
            found = [(where, value) for (row_name, where), value in values.items()
                     if row_name == row["name"] and where.split()[0] == name]
            if not found:
                found = [(name, None)]
            for where, value in sorted(found):
                shown = "" if value is None else f"{value:.4g}"
                lines.append((name, bench, row["name"], where, shown, limit_text(row),
                              status(row, value)))
    missing = [corner["name"] for corner in cases
               if not any(line[0] == corner["name"] and line[4] for line in lines)]
    if missing:
        raise CrossingError(f"no value at all at {', '.join(missing)}")
    return cases, lines, {corner["name"]: codes.get(corner["name"]) for corner in cases}


# ------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------
def rst(config, cases, lines, codes):
    out = [".. Written by tools/crossings.py from one run of make crossings. Do not edit.", "",
           "==============================", "orchid_tune crossings", "==============================",
           "", "1. Cases", "========", "",
           "The cases below cross the ranges of the specification where the locked corners do "
           "not. Every figure comes from one run of",
           f"``signoff sim {config} {' '.join(BENCHES)} --corner CASE --samples 0`` "
           "(``make crossings``), with the drawn core as the benches of the macro simulate it "
           "and the other blocks on their schematics. Rows taken over mismatch samples are "
           "left out, since the crossings run the nominal sample only, and so are rows that "
           "set their own supply, since each case fixes its supplies.", "",
           ".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Conditions",
           "     - Tuned code"]
    for corner in cases:
        code = codes[corner["name"]]
        out += [f"   * - {corner['name']}", f"     - {conditions(corner)}",
                f"     - {'none' if code is None else code}"]
    out += ["", "2. Results", "==========", "",
            "Each figure below is the row's figure at the case, judged against the row's limit. "
            "The command of a line is ``signoff sim " + config + " BENCH --corner CASE "
            "--samples 0``.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Case", "     - Bench", "     - Row", "     - Where", "     - Figure",
            "     - Limit", "     - Status"]
    for case, bench, row, where, value, limit, word in lines:
        out += [f"   * - {case}", f"     - {bench}", f"     - {row}", f"     - {where}",
                f"     - {value or '-'}", f"     - {limit}", f"     - {word}"]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-4].strip(), file=sys.stderr)
        return 2
    config, folder, log, out = argv[1:]
    try:
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        codes = read_codes(open(log).read())
        cases, lines, case_codes = table(config, values, codes)
    except (OSError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(rst(config, cases, lines, case_codes))
    missed = [line for line in lines if line[6] in ("missed", "no value")]
    for line in missed:
        print(f"crossings: {line[2]} {line[6]} at {line[3]} ({line[4] or 'no value'})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

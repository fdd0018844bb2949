#!/usr/bin/env python3
# ------------------------------------------------------------------------
# logic_bench.py    tune_ctrl and the model in Icarus, case tally
# ------------------------------------------------------------------------
"""Run from the project root: python3 tools/logic_bench.py [--model DIR]"""
import argparse
import glob
import os
import re
import subprocess
import sys

BENCH = "benches/logic.sv"
RTL = "rtl/tune_ctrl.sv"

# ---------------------------------------------------------------- suites
# The range suites push the RC product past both ends of the bank's range
# (0.75 to 1.29 of nominal), the sweep suites stay inside it.
SUITES = [
    ("main",          1.00),
    ("reset_bias_ok", 1.00),
    ("code_low",      0.60),
    ("code_high",     1.50),
    ("sweep",         0.80),
    ("sweep",         0.90),
    ("sweep",         1.10),
    ("sweep",         1.25),
]

# ---------------------------------------------------------------- listed misses
# Cases known to fail, each with its reason. They are printed and counted
# apart, and one that passes is a failure until it is taken off the list.
LISTED_MISSES = {}

VERDICT = re.compile(r"(PASS|FAIL) (\w+): (.*)")
SUMMARY = re.compile(r"SUITE (\w+) rc_scale ([\d.]+): (\d+) passed, (\d+) failed, (\d+) unknown")


class BenchError(Exception):
    pass


def tally(outputs, listed=LISTED_MISSES):
    """Cases, failures, misses and unknown outputs from the suites' logs."""
    cases = {}
    unknown = 0
    for text in outputs:
        verdicts = 0
        summary = None
        for line in text.splitlines():
            if line.startswith(("PASS", "FAIL")):
                match = VERDICT.fullmatch(line)
                if match is None:
                    raise BenchError(f"unparsed case line: {line!r}")
                name = match.group(2)
                if name in cases:
                    raise BenchError(f"case {name} reported twice")
                cases[name] = match.group(1) == "PASS"
                verdicts += 1
            elif line.startswith("SUITE"):
                summary = SUMMARY.fullmatch(line)
                if summary is None:
                    raise BenchError(f"unparsed summary line: {line!r}")
        if summary is None:
            raise BenchError("a suite ended without its summary line")
        if int(summary.group(3)) + int(summary.group(4)) != verdicts:
            raise BenchError(f"suite {summary.group(1)} counts differ from its case lines")
        unknown += int(summary.group(5))

    failures = sorted(name for name, ok in cases.items() if not ok and name not in listed)
    misses = sorted(name for name, ok in cases.items() if not ok and name in listed)
    passing_listed = sorted(name for name, ok in cases.items() if ok and name in listed)
    return {"cases": len(cases), "failures": failures + passing_listed, "misses": misses,
            "passing_listed": passing_listed, "unknown_outputs": unknown}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default="model", help="folder of the real-number model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero on a failure or an unknown output, for make")
    args = parser.parse_args()

    models = sorted(path for path in glob.glob(os.path.join(args.model, "*.sv"))
                    if not path.endswith("_tb.sv"))
    if not models:
        raise BenchError(f"no model sources in {args.model}/")
    os.makedirs(args.out, exist_ok=True)
    image = os.path.join(args.out, "logic.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", image, BENCH, RTL] + models,
                              capture_output=True, text=True)
    if compiled.returncode:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError("the bench did not compile")

    outputs = []
    for suite, rc_scale in SUITES:
        run = subprocess.run(["vvp", "-n", image, f"+suite={suite}", f"+rc_scale={rc_scale}"],
                             capture_output=True, text=True)
        sys.stdout.write(run.stdout)
        sys.stderr.write(run.stderr)
        if run.returncode:
            raise BenchError(f"suite {suite} at rc_scale {rc_scale} stopped")
        outputs.append(run.stdout)

    result = tally(outputs)
    for name in result["misses"]:
        print(f"MISS {name}: {LISTED_MISSES[name]}")
    for name in result["passing_listed"]:
        print(f"FAIL {name}: listed as a miss but passes")
    print(f"cases = {result['cases']}")
    print(f"misses = {len(result['misses'])}")
    print(f"failures = {len(result['failures'])}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    if args.strict and (result["failures"] or result["unknown_outputs"]):
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

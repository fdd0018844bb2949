#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tune_summary.py    one line from a tune bench run
# ------------------------------------------------------------------------
"""Print 'code N, t_ready_us T, fc_error_pct E' from the output of signoff sim ... tune.

    python3 tools/tune_summary.py LOG
"""
import re
import sys

FIGURES = ["code", "t_ready_us", "fc_error_pct"]


class SummaryError(Exception):
    pass


def summary(text):
    runs = [line for line in text.splitlines() if re.match(r"tune \S+.*:", line)]
    if len(runs) != 1:
        raise SummaryError(f"expected one tune run line, found {len(runs)}")
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", runs[0]))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SummaryError(f"no {', '.join(missing)} in: {runs[0]}")
    try:
        code = int(float(values["code"]))
        ready = float(values["t_ready_us"])
        error = float(values["fc_error_pct"])
    except ValueError as problem:
        raise SummaryError(f"garbled figure: {problem}")
    return f"code {code}, t_ready_us {ready:.2f}, fc_error_pct {error:+.2f}"


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        print(summary(open(argv[1]).read()))
    except (OSError, SummaryError) as error:
        print(f"tune_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

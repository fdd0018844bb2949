#!/usr/bin/env python3
# ------------------------------------------------------------------------
# fringe.py    adds res_high_po perimeter capacitance to a netlist
# ------------------------------------------------------------------------
"""Copy a netlist and put the kit's perimeter capacitance beside every res_high_po.

The kit's simulation model of res_high_po carries the poly's area capacitance only. Its
parasitic model adds 2 (l + 2 x 2.08 + w) crpfsw_precision_1_1 per resistor, half at each
end, with the coefficient set per corner by the kit's res/cap files. Each resistor gets
those two halves as capacitors to its body terminal, written with the kit's parameter so
that the corner chooses the value, or as numbers for one res/cap corner (low, typical or
high), which a netlist signed off as extracted needs.

    python3 tools/fringe.py IN OUT [low|typical|high]
"""
import re
import sys

MODEL = "sky130_fd_pr__res_high_po"
HEAD_UM = 2.08

# Magic extracts the fixed-width variants (sky130_fd_pr__res_high_po_0p35) with l only
VARIANT = re.compile(re.escape(MODEL) + r"_(\d+)p(\d+)")

# crpfsw_precision_1_1 in F/m from the kit's res/cap files. Its res-high/cap-high file
# sets no poly parameter, so ngspice stops on the name there and the typical value is
# written instead.
PER_METRE = {"low": 4.67e-11, "typical": 5.04e-11, "high": 5.04e-11}


class FringeError(Exception):
    pass


def logical_lines(text):
    """Physical lines joined at '+' continuations, comments and blanks kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return values


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u?)", text.lower())
    if not match:
        raise FringeError(f"{where}: cannot read '{text}' as micrometres")
    return float(match.group(1))


def fringe_lines(line, number_of_line, per_metre=None):
    """The two capacitor lines for one resistor instance, or [] for any other line."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return []
    models = [index for index, field in enumerate(fields)
              if field.lower() == MODEL or VARIANT.fullmatch(field.lower())]
    if not models:
        return []
    where = f"line {number_of_line} ({fields[0]})"
    if models[0] != 4:
        raise FringeError(f"{where}: expected three terminals before {MODEL}")
    ends = fields[1:3]
    body = fields[3]
    values = parameters(fields[5:])
    variant = VARIANT.fullmatch(fields[4].lower())
    if variant:
        fixed = f"{variant.group(1)}.{variant.group(2)}"
        if values.setdefault("w", fixed) != fixed:
            raise FringeError(f"{where}: w {values['w']} on the {fixed} um variant")
    if "w" not in values or "l" not in values:
        raise FringeError(f"{where}: no w or l")
    if "m" in values and number(values["m"], where) != 1:
        raise FringeError(f"{where}: m is not 1")
    width = number(values["w"], where)
    length = number(values["l"], where)
    if width <= 0 or length <= 0:
        raise FringeError(f"{where}: w {width}, l {length}")
    perimeter = length + 2 * HEAD_UM + width
    if per_metre is None:
        half = f"{{{perimeter:.4f}e-6*crpfsw_precision_1_1}}"
    else:
        half = f"{perimeter * 1e-6 * per_metre:.5e}"
    name = fields[0][1:]
    return [f"cfa{name} {ends[0]} {body} {half}",
            f"cfb{name} {ends[1]} {body} {half}"]


def add_fringe(text, per_metre=None):
    out = []
    count = 0
    for number_of_line, line in enumerate(logical_lines(text), start=1):
        out.append(line)
        extra = fringe_lines(line, number_of_line, per_metre)
        out += extra
        count += len(extra) // 2
    if count == 0:
        raise FringeError(f"no {MODEL} instance found")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) not in (3, 4) or argv[3:] and argv[3] not in PER_METRE:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    per_metre = PER_METRE[argv[3]] if len(argv) == 4 else None
    try:
        text, count = add_fringe(open(argv[1]).read(), per_metre)
    except (OSError, FringeError) as error:
        print(f"fringe: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: written by tools/fringe.py from {argv[1]}, "
                     f"{count} resistors with perimeter capacitance\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

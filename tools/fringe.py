#!/usr/bin/env python3
# ------------------------------------------------------------------------
# fringe.py    adds res_high_po perimeter capacitance to a netlist
# ------------------------------------------------------------------------
"""Write one copy of a netlist for each corner of the configurations, with the kit's
perimeter capacitance beside every res_high_po.

The kit's simulation model of res_high_po carries the poly's area capacitance only. Its
parasitic model adds 2 (l + 2 x 2.08 + w) crpfsw_precision_1_1 per resistor, half at each
end, with the coefficient given per res/cap corner in the kit's ngspice r+c files. The
combined library that the benches load leaves the coefficient out of some corners, so the
value is read from those files here and written into each corner's copy as a number.

    python3 tools/fringe.py NETLIST OUT CONFIG [CONFIG ...]

writes OUT, a path with {corner} in it, for every corner named in the configurations.
"""
import os
import re
import sys

import configs

MODEL = "sky130_fd_pr__res_high_po"

# Magic extracts the fixed-width variants (sky130_fd_pr__res_high_po_0p35) with l only
VARIANT = re.compile(re.escape(MODEL) + r"_(\d+)p(\d+)")
COEFFICIENT = "crpfsw_precision_1_1"
HEAD_UM = 2.08
CORNER_FILES = "sky130A/libs.tech/ngspice/r+c/res_{res}__cap_{cap}.spice"


class FringeError(Exception):
    pass


# ------------------------------------------------------------------------
# corners and the kit's coefficient
# ------------------------------------------------------------------------
def corners(config):
    """{name: (res, cap)} of every corner in a configuration and the files it includes."""
    try:
        found, _ = configs.load(config)
    except configs.ConfigError as error:
        raise FringeError(str(error))
    return {corner["name"]: (corner.get("res", "typical"), corner.get("cap", "typical"))
            for corner in found}


def coefficient(res, cap, pdk_root):
    """crpfsw_precision_1_1 in F/m from the kit's file of that res/cap corner."""
    path = os.path.join(pdk_root, CORNER_FILES.format(res=res, cap=cap))
    try:
        text = open(path).read()
    except OSError as error:
        raise FringeError(f"no kit file for res {res}, cap {cap}: {error}")
    match = re.search(rf"{COEFFICIENT}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise FringeError(f"{path}: no {COEFFICIENT}")
    value = float(match.group(1))
    if not 1e-11 < value < 1e-10:
        raise FringeError(f"{path}: {COEFFICIENT} = {value} F/m is not a poly fringe")
    return value


# ------------------------------------------------------------------------
# netlist
# ------------------------------------------------------------------------
def logical_lines(text):
    """Physical lines joined at '+' continuations, comments and blanks kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def micrometres(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u?)", text.lower())
    if not match:
        raise FringeError(f"{where}: cannot read '{text}' as micrometres")
    return float(match.group(1))


def fringe_lines(line, number_of_line, farad_per_metre):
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
    values = {}
    for field in fields[5:]:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    variant = VARIANT.fullmatch(fields[4].lower())
    if variant:
        fixed = f"{variant.group(1)}.{variant.group(2)}"
        if micrometres(values.setdefault("w", fixed), where) != float(fixed):
            raise FringeError(f"{where}: w {values['w']} on the {fixed} um variant")
    if "w" not in values or "l" not in values:
        raise FringeError(f"{where}: no w or l")
    if "m" in values and micrometres(values["m"], where) != 1:
        raise FringeError(f"{where}: m is not 1")
    width = micrometres(values["w"], where)
    length = micrometres(values["l"], where)
    if width <= 0 or length <= 0:
        raise FringeError(f"{where}: w {width}, l {length}")
    half = (length + 2 * HEAD_UM + width) * 1e-6 * farad_per_metre
    name = fields[0][1:]
    return [f"cfa{name} {fields[1]} {fields[3]} {half:.4e}",
            f"cfb{name} {fields[2]} {fields[3]} {half:.4e}"]


def add_fringe(text, farad_per_metre):
    out = []
    count = 0
    for number_of_line, line in enumerate(logical_lines(text), start=1):
        out.append(line)
        extra = fringe_lines(line, number_of_line, farad_per_metre)
        out += extra
        count += len(extra) // 2
    if count == 0:
        raise FringeError(f"no {MODEL} instance found")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) < 4 or "{corner}" not in argv[2]:
        print(__doc__.strip().splitlines()[-3].strip(), file=sys.stderr)
        return 2
    netlist, pattern, configs = argv[1], argv[2], argv[3:]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        text = open(netlist).read()
        found = {}
        for config in configs:
            found.update(corners(config))
        if not found:
            raise FringeError("no corner in " + " ".join(configs))
        for name, (res, cap) in sorted(found.items()):
            value = coefficient(res, cap, pdk_root)
            body, count = add_fringe(text, value)
            path = pattern.format(corner=name)
            os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
            with open(path, "w") as handle:
                handle.write(f"* written by tools/fringe.py from {netlist} for corner {name} "
                             f"(res {res}, cap {cap}): {count} resistors with "
                             f"{COEFFICIENT} = {value:.3e} F/m\n")
                handle.write(body)
    except (OSError, FringeError) as error:
        print(f"fringe: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

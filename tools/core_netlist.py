#!/usr/bin/env python3
# ------------------------------------------------------------------------
# core_netlist.py    extracted core for the benches, fringe added
# ------------------------------------------------------------------------
"""Write one copy of a netlist for each corner of the configurations, with the kit's
perimeter capacitance beside every res_high_po and the fingers of each MOSFET merged.

The kit's simulation model of res_high_po carries the poly's area capacitance only. Its
parasitic model adds 2 (l + 2 x 2.08 + w) crpfsw_precision_1_1 per resistor, half at each
end, with the coefficient given per res/cap corner in the kit's ngspice r+c files. The
combined library that the benches load leaves the coefficient out of some corners, so the
value is read from those files here and written into each corner's copy as a number.

Magic extracts every finger of a switch as a device of its own, about nine times as many
as the schematic holds, which slows every bench by as much. Fingers in parallel (the same
gate, body, model and length, and the same two diffusion nets in either order) become one
device with their widths and junctions summed and nf set to their count, as LVS merges them.

A device whose drain and source share a net (the dummy channels on vrep) takes its junctions
from the drawn cell instead, nf + 1 strips of diffusion, each counted once. Magic puts the
whole net's diffusion on one source of such a device, which would count every junction on the
net a second time. A dummy with all four terminals on one net (the op-amp's row-end fingers)
is left out, since none of its charge can move and its junctions lie on its own body.

    python3 tools/core_netlist.py NETLIST OUT CONFIG [CONFIG ...]

writes OUT, a path with {corner} in it, for every corner named in the configurations.
"""
import os
import re
import sys

import configs
import gen_rbank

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


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise FringeError(f"cannot read '{text}' as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def merge_fingers(lines):
    """Lines with the parallel fingers of each MOSFET joined into one device."""
    groups, order, out = {}, [], []
    for line in lines:
        fields = line.split()
        model = fields[5].lower() if len(fields) > 5 and fields[0].lower().startswith("x") else ""
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            out.append(line)
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        missing = {"w", "l", "ad", "as", "pd", "ps"} - set(values)
        if missing or any(key not in {"w", "l", "ad", "as", "pd", "ps", "nf"} for key in values):
            raise FringeError(f"{fields[0]}: cannot merge a device with {sorted(values)}")
        drain, gate, source, body = fields[1:5]
        if drain == gate == source == body:
            continue
        key = (tuple(sorted((drain, source))), gate, body, model, values["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((fields[0], drain, source, values))
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, _ = fingers[0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        width, count = 0.0, 0
        for _, finger_drain, finger_source, values in fingers:
            width += spice_number(values["w"])
            count += int(spice_number(values.get("nf", "1")))
            area[finger_drain] += spice_number(values["ad"])
            area[finger_source] += spice_number(values["as"])
            perimeter[finger_drain] += spice_number(values["pd"])
            perimeter[finger_source] += spice_number(values["ps"])
        _, gate, body, model, length = item
        if drain == source:
            junction = drawn_junctions(fingers, width, count)
        else:
            junction = (area[drain], area[source], perimeter[drain], perimeter[source])
        merged.append(f"{name} {drain} {gate} {source} {body} {model} w={width:.6g} l={length} "
                      f"nf={count} ad={junction[0]:.6g} as={junction[1]:.6g} "
                      f"pd={junction[2]:.6g} ps={junction[3]:.6g}")
    return merged


def drawn_junctions(fingers, width, count):
    """ad, as, pd, ps of the drawn cell of fingers whose drain and source share a net.

    Each finger's drain area from Magic must be a whole or a half strip of the drawn cell,
    so that a change of the drawing fails here instead of passing unnoticed.
    """
    finger_width = width / count
    strip = gen_rbank.junctions(finger_width, 1)[0]
    for name, _, _, values in fingers:
        if abs(spice_number(values["w"]) - finger_width) > 1e-6 * finger_width:
            raise FringeError(f"{name}: finger of {values['w']} um among fingers of {finger_width:g} um")
        drain_area = spice_number(values["ad"])
        if not any(abs(drain_area - share) < 1e-3 * strip for share in (strip, strip / 2)):
            raise FringeError(f"{name}: drain area {drain_area:g} um2 is neither a strip of "
                              f"{strip:g} um2 nor half of one")
    return gen_rbank.junctions(width, count)


def add_fringe(text, farad_per_metre):
    out = []
    count = 0
    for number_of_line, line in enumerate(merge_fingers(logical_lines(text)), start=1):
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
            # written aside and renamed, so that a run reading it never sees half a file
            with open(path + ".part", "w") as handle:
                handle.write(f"* written by tools/core_netlist.py from {netlist} for corner {name} "
                             f"(res {res}, cap {cap}): {count} resistors with "
                             f"{COEFFICIENT} = {value:.3e} F/m\n")
                handle.write(body)
            os.replace(path + ".part", path)
    except (OSError, FringeError) as error:
        print(f"core_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

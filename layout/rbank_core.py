#!/usr/bin/env python3
# ------------------------------------------------------------------------
# rbank_core.py    draws the rbank_core array with gdstk
# ------------------------------------------------------------------------
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import gen_rbank as bank  # noqa: E402

# ------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ------------------------------------------------------------------------
NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
POLY_RES = (66, 13)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
MET1_LBL = (68, 5)
MET1_PIN = (68, 16)
VIA1     = (68, 44)
MET2     = (69, 20)
NSDM     = (93, 44)
PSDM     = (94, 20)
NPC      = (95, 20)
RPM      = (86, 20)
LVTN     = (125, 44)
BOUNDARY = (235, 4)

# ------------------------------------------------------------------------
# geometry (um)
# ------------------------------------------------------------------------
HEAD        = 2.08                       # poly beyond the body at each end
UNIT_LEN    = bank.UNIT_L + 2 * HEAD
PITCH       = 0.70                       # resistor units
ROW_DUMMIES = 2                          # at each row end
TRACK       = 0.50                       # met2 tracks in a channel
TRUNK       = 0.60                       # met1 trunks at the left side
STUB_W      = 0.26
FINGER      = 0.64                       # switch gate pitch at L 0.35
SD          = 0.29                       # source or drain between gates
PORTS = ("inp inn xp xn vgp vgn outp outn vrep c0 c1 c2 c3 c4 c5 "
         "cb0 cb1 cb2 cb3 cb4 cb5 vdd vss").split()

# Banks from the end of a left half row to the axis, mirrored in the right
# half. The two halves of each filter resistor sit next to each other, so
# their straps are about as long. The replica is the fourth of seven, so its
# one-unit section 5 takes the centre slot of the top row.
BANKS = bank.FILTER_BANKS[:3] + [bank.REPLICA_BANK] + bank.FILTER_BANKS[3:]

cell = gdstk.Cell("rbank_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    """Centre on the grid first, so that a row of squares keeps its spacing."""
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(layer, x, y0, y1, size, pitch):
    """Contacts or vias of one size along a vertical line, inside y0..y1."""
    count = max(1, int((y1 - y0 - size) / pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        square(layer, x, start + i * pitch, size)


def row_of(layer, x0, x1, y, size, pitch):
    count = max(1, int((x1 - x0 - size) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        square(layer, start + i * pitch, y, size)


def via1(x, y):
    square(VIA1, x, y, 0.15)


# ------------------------------------------------------------------------
# floorplan: which units each row holds
# ------------------------------------------------------------------------
# The rows are mirror-symmetric, not interleaved. For each of its segments a
# row holds one run of every bank in the left half (x1p x1n x2p xrep x2n x3p
# x3n from the row end, up to 16 units a run) and the same runs mirrored in
# the right half, so each section's centroid lies on the common axis, every
# bank has the same units in every row, and a linear gradient in x and in y
# cancels between the banks. Section 5 holds one unit per bank, so its seven
# units sit side by side in the middle of the top row, the replica's on the
# axis and the others up to three pitches off it. A run is a chain of units
# joined top and bottom in turn; its two ends become pins. One fixed string
# of an odd count is split across the halves like a section.
def segments_of_rows():
    half = bank.FIXED_STRINGS // 2
    assert bank.FIXED_UNITS % 2 == 0 and bank.section_units(5) == 1
    assert all(bank.section_units(k) % 2 == 0 for k in range(5))
    first = (half + 1) // 2
    rows = [[("section", 0)],
            [("strings", first), ("section", 3)],
            [("strings", half - first)] +
            ([("split", 0)] if bank.FIXED_STRINGS % 2 else []) + [("section", 2)],
            [("section", 1)],
            [("section", 4), ("centre", 5)]]
    # (left of the row, right of the row); the largest go to the short top row
    switches = [([], [0]), ([], [3]), ([], [2]), ([1], ["dummy"]), ([4], [5])]
    return rows, switches


def chains(kind, value, name, end_a, end_b):
    """Nets along the left and right runs of one bank: ([nodes], [nodes])."""
    if kind == "strings":
        def string(half, i):
            inner = [f"{name}.f{half}{i}_{j}" for j in range(1, bank.FIXED_UNITS)]
            return [end_a] + inner + [end_b]
        return [string("l", i) for i in range(value)], [string("r", i) for i in range(value)]
    if kind == "split":
        units = bank.FIXED_UNITS // 2
        nodes = [end_a] + [f"{name}.fs_{j}" for j in range(1, 2 * units)] + [end_b]
        return [nodes[:units + 1]], [nodes[units:]]
    units = bank.section_units(value) // 2
    nodes = [end_a] + [f"{name}.n{value}_{j}" for j in range(1, 2 * units)] + \
            [f"{name}.s{value}"]
    return [nodes[:units + 1]], [nodes[units:]]


def run_units(nodes, start_top):
    """(bottom net, top net, is pin at bottom, is pin at top) of each unit."""
    units = []
    top = start_top
    for j in range(len(nodes) - 1):
        first, second = nodes[j], nodes[j + 1]
        pin_first, pin_second = j == 0, j == len(nodes) - 2
        if top:
            units.append((second, first, pin_second, pin_first))
        else:
            units.append((first, second, pin_first, pin_second))
        top = not top
    return units


def row_units(segments):
    left, right, centre = [], [], []
    for kind, value in segments:
        for name, end_a, end_b in BANKS:
            if kind == "centre":
                centre.append((f"{name}.s{value}", end_a, True, True))
                continue
            lefts, rights = chains(kind, value, name, end_a, end_b)
            for chain in lefts:
                left += run_units(chain, False)
            # a right run starts on the side where its left run ended
            ended_top = kind != "strings" and len(lefts[0]) % 2 == 0
            for chain in rights:
                right.append(run_units(chain, ended_top))
    mirrored = [unit for run in reversed(right) for unit in run]
    dummy = [("vss", "vss", True, False)] * ROW_DUMMIES
    return dummy + left + centre + mirrored + dummy


# ------------------------------------------------------------------------
# resistor unit and switch cell
# ------------------------------------------------------------------------
pins = []          # (channel, net, x, y) where a stub leaves toward a track


def unit(x, y, dummy):
    rect(POLY, x, y, x + bank.UNIT_W, y + UNIT_LEN)
    rect(POLY_RES, x, y + HEAD, x + bank.UNIT_W, y + UNIT_LEN - HEAD)
    for y0 in (y, y + UNIT_LEN - HEAD - 0.08):
        rect(LICON, x + 0.08, y0 + 0.08, x + 0.27, y0 + 2.08)
        rect(LI, x, y0, x + bank.UNIT_W, y0 + 2.16)
    # A dummy's heads are joined over its body and tied to vss, so LVS drops it.
    if dummy:
        middle = x + bank.UNIT_W / 2
        rect(MET1, middle - STUB_W / 2, y + 0.03, middle + STUB_W / 2, y + UNIT_LEN - 0.03)
        for y0 in (y, y + UNIT_LEN - 2.16):
            column(MCON, middle, y0 + 0.1, y0 + 2.06, 0.17, 0.36)


def head_pin(x, y, top, channel, net):
    """Contacts on a head and the stub's start; the stub is drawn with the track."""
    middle = x + bank.UNIT_W / 2
    y0 = y + UNIT_LEN - 2.16 if top else y
    column(MCON, middle, y0 + 0.1, y0 + 2.06, 0.17, 0.36)
    rect(MET1, middle - STUB_W / 2, y0 + 0.03, middle + STUB_W / 2, y0 + 2.13)
    pins.append((channel, net, middle, y0 + 2.13 if top else y0 + 0.03))


def tie(x, y0, y1, channel):
    """Vertical substrate tie to vss, its stub leaving from the bottom."""
    rect(TAP, x - 0.205, y0, x + 0.205, y1)
    rect(PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    column(LICON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    rect(LI, x - 0.085, y0 - 0.1, x + 0.085, y1 + 0.1)
    column(MCON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    rect(MET1, x - STUB_W / 2, y0 - 0.1, x + STUB_W / 2, y1 + 0.1)
    pins.append((channel, "vss", x, y0 - 0.1))


def switch(cx, cy, sizes, nets, channel):
    """nfet under pfet with aligned fingers; returns the cell's right edge.

    sizes: (width, fingers) of the nfet and of the pfet.
    nets: vss, pfet gate, nfet gate, b (sources), s (drains), vdd.
    """
    (n_width, fingers), (p_width, p_fingers) = sizes
    assert fingers == p_fingers
    columns = [cx + 0.3 + 0.5 * i for i in range(6)]
    x0 = cx + 3.4
    x1 = x0 + fingers * FINGER + SD
    gates = [x0 + SD + j * FINGER for j in range(fingers)]
    n_y0, n_y1 = cy + 1.4, cy + 1.4 + n_width / fingers
    p_y0 = n_y1 + 1.65
    p_y1 = p_y0 + p_width / fingers

    # devices
    for y0, y1, implant in ((n_y0, n_y1, NSDM), (p_y0, p_y1, PSDM)):
        rect(DIFF, x0, y0, x1, y1)
        rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(LVTN, gates[0] - 0.18, n_y0 - 0.18, gates[-1] + 0.53, n_y1 + 0.18)
    for g in gates:
        rect(POLY, g, n_y0 - 0.13, g + 0.35, n_y1 + 0.65)
        rect(POLY, g, n_y1 + 1.0, g + 0.35, p_y1 + 0.13)

    # gate bars, nfet's below pfet's
    for bottom, pin_x in ((n_y1 + 0.3, columns[2]), (n_y1 + 1.0, columns[1])):
        rect(POLY, gates[0], bottom, gates[-1] + 0.35, bottom + 0.35)
        for g in gates:
            square(LICON, g + 0.175, bottom + 0.175, 0.17)
        rect(LI, pin_x - 0.13, bottom + 0.01, gates[-1] + 0.35, bottom + 0.34)
        square(MCON, pin_x, bottom + 0.175, 0.17)
        rect(MET1, pin_x - STUB_W / 2, cy, pin_x + STUB_W / 2, bottom + 0.33)
    rect(NPC, gates[0] - 0.1, n_y1 + 0.29, gates[-1] + 0.45, n_y1 + 1.36)

    # sources and drains, joined by met2 bars below and above
    for j in range(fingers + 1):
        x = x0 + j * FINGER + SD / 2
        for y0, y1 in ((n_y0, n_y1), (p_y0, p_y1)):
            column(LICON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.34)
            rect(LI, x - 0.085, y0 - 0.04, x + 0.085, y1 + 0.04)
            column(MCON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.36)
        if j % 2 == 0:
            rect(MET1, x - STUB_W / 2, cy + 0.5, x + STUB_W / 2, p_y1 + 0.1)
            via1(x, cy + 0.66)
        else:
            rect(MET1, x - STUB_W / 2, n_y0 - 0.1, x + STUB_W / 2, p_y1 + 0.82)
            via1(x, p_y1 + 0.66)
    rect(MET2, columns[3] - 0.16, cy + 0.5, x1, cy + 0.82)
    rect(MET2, columns[4] - 0.16, p_y1 + 0.5, x1, p_y1 + 0.82)
    for pin_x, top in ((columns[3], cy + 0.82), (columns[4], p_y1 + 0.82)):
        via1(pin_x, top - 0.16)
        rect(MET1, pin_x - STUB_W / 2, cy, pin_x + STUB_W / 2, top)

    # well tie and body tie
    tap_y0 = p_y1 + 1.2
    rect(TAP, x0, tap_y0, x1, tap_y0 + 0.41)
    rect(NSDM, x0 - 0.125, tap_y0 - 0.125, x1 + 0.125, tap_y0 + 0.535)
    row_of(LICON, x0 + 0.06, x1 - 0.06, tap_y0 + 0.205, 0.17, 0.34)
    rect(LI, x0, tap_y0 + 0.04, x1, tap_y0 + 0.37)
    row_of(MCON, x0 + 0.06, x1 - 0.06, tap_y0 + 0.205, 0.17, 0.36)
    rect(MET1, columns[5] - STUB_W / 2, tap_y0 + 0.05, x1, tap_y0 + 0.36)
    rect(MET1, columns[5] - STUB_W / 2, cy, columns[5] + STUB_W / 2, tap_y0 + 0.36)
    rect(NWELL, x0 - 0.4, n_y1 + 0.8, x1 + 0.4, tap_y0 + 0.71)
    # A tie on each side keeps every nfet finger within 15 um of one (LU.2).
    tie(columns[0], n_y0, n_y1, channel)
    tie(x1 + 0.8, n_y0, n_y1, channel)
    for net, pin_x in zip(nets[1:], columns[1:]):
        pins.append((channel, net, pin_x, cy))
    return x1 + 1.8


def switch_width(sizes):
    return 5.49 + sizes[0][1] * FINGER


def switch_cells(bits):
    """(sizes, nets) of each switch cell of a group, nets in the order of switch()."""
    cells = []
    for bit in bits:
        if bit == "dummy":
            cells += [((bank.NDUMMY[k], bank.PDUMMY[k]),
                       ["vss", f"c{k}", f"cb{k}", "vrep", "vrep", "vdd"])
                      for k in range(5, -1, -1)]
        else:
            cells += [((bank.NSWITCH[bit], bank.PSWITCH[bit]),
                       ["vss", f"cb{bit}", f"c{bit}", end_b, f"{name}.s{bit}", "vdd"])
                      for name, _, end_b in BANKS]
    return cells


# ------------------------------------------------------------------------
# rows
# ------------------------------------------------------------------------
rows, row_switches = segments_of_rows()
contents = [row_units(segments) for segments in rows]
# only the top row has a channel above it
assert not any(unit[3] for units in contents[:-1] for unit in units)
band = UNIT_LEN + 1.0
top_channel = len(rows)


# first pass: count the nets that reach each channel
def row_nets(index):
    nets = []
    for bottom, top, pin_bottom, pin_top in contents[index]:
        if pin_bottom:
            nets.append((index, bottom))
        if pin_top:
            nets.append((top_channel, top))
    for group in row_switches[index]:
        for _, cell_nets in switch_cells(group):
            nets += [(index, n) for n in cell_nets]
    return nets


reach = {}
for index in range(len(rows)):
    for channel, net in row_nets(index):
        reach.setdefault(channel, [])
        if net not in reach[channel]:
            reach[channel].append(net)
heights = {c: 1.0 + TRACK * len(nets) for c, nets in reach.items()}

# place rows over their channels
y = 0.0
channel_y, row_y = {}, []
for index in range(len(rows)):
    channel_y[index] = y
    y += heights[index]
    row_y.append(y)
    y += band
channel_y[top_channel] = y

# draw units, ties and switches
for index, units in enumerate(contents):
    y0 = row_y[index] + 0.5
    x_left = -len(units) * PITCH / 2
    xs = [x_left + i * PITCH + (PITCH - bank.UNIT_W) / 2 for i in range(len(units))]
    for i, (bottom, top_net, pin_bottom, pin_top) in enumerate(units):
        dummy = bottom == top_net == "vss"
        unit(xs[i], y0, dummy)
        if pin_bottom:
            head_pin(xs[i], y0, False, index, bottom)
        if pin_top:
            head_pin(xs[i], y0, True, top_channel, top_net)
        if i + 1 < len(units):
            following = units[i + 1]
            for end, y_head in ((0, y0), (1, y0 + UNIT_LEN - 2.16)):
                pin = (pin_bottom, pin_top)[end] or following[2 + end]
                if (bottom, top_net)[end] == following[end] and not pin:
                    rect(LI, xs[i], y_head, xs[i + 1] + bank.UNIT_W, y_head + 2.16)
    x_first, x_last = xs[0], xs[-1] + bank.UNIT_W
    for layer, grow in ((PSDM, 0.11), (NPC, 0.095), (RPM, 0.2)):
        rect(layer, x_first - grow, y0 - grow, x_last + grow, y0 + UNIT_LEN + grow)
    for x_tie in (x_first - 1.5, x_last + 1.5):
        tie(x_tie, y0, y0 + UNIT_LEN, index)

    left_cells, right_cells = (switch_cells(group) for group in row_switches[index])
    x = x_first - 4.5 - sum(switch_width(sizes) for sizes, _ in left_cells)
    for sizes, cell_nets in left_cells:
        x = switch(x, row_y[index] + 0.2, sizes, cell_nets, index)
    x = x_last + 4.5
    for sizes, cell_nets in right_cells:
        x = switch(x, row_y[index] + 0.2, sizes, cell_nets, index)

# ------------------------------------------------------------------------
# channels and trunks
# ------------------------------------------------------------------------
# Each net that reaches a channel gets its own met2 track there. Stubs are
# met1, so they cross every other track. Ports run up met1 trunks at the left.
left = cell.bounding_box()[0][0] - TRUNK * len(PORTS) - 2.0
trunk_x = {net: left + TRUNK * i for i, net in enumerate(PORTS)}
span = {}
for channel, nets in reach.items():
    ordered = [n for n in PORTS if n in nets] + [n for n in nets if n not in PORTS]
    for i, net in enumerate(ordered):
        y_track = channel_y[channel] + 0.75 + TRACK * i
        xs = [x for c, n, x, _ in pins if c == channel and n == net]
        for c, n, x, y_pin in pins:
            if c == channel and n == net:
                end = y_track - 0.16 if y_pin > y_track else y_track + 0.16
                rect(MET1, x - STUB_W / 2, min(y_pin, end), x + STUB_W / 2, max(y_pin, end))
                via1(x, y_track)
        if net in trunk_x:
            xs.append(trunk_x[net])
            via1(trunk_x[net], y_track)
            span.setdefault(net, []).append(y_track)
        rect(MET2, min(xs) - 0.16, y_track - 0.16, max(xs) + 0.16, y_track + 0.16)

for net, ys in span.items():
    x = trunk_x[net]
    rect(MET1, x - STUB_W / 2, min(ys) - 0.16, x + STUB_W / 2, max(ys) + 0.16)
    rect(MET1_PIN, x - STUB_W / 2, min(ys) - 0.16, x + STUB_W / 2, min(ys) + 0.16)
    cell.add(gdstk.Label(net, (x, min(ys)), layer=MET1_LBL[0], texttype=MET1_LBL[1]))

x_min, y_min = cell.bounding_box()[0]
x_max, y_max = cell.bounding_box()[1]
rect(BOUNDARY, x_min, y_min, x_max, y_max)

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/rbank_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(out)
print(f"{out}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")

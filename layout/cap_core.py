#!/usr/bin/env python3
# ------------------------------------------------------------------------
# cap_core.py    draws the cap_core MIM array with gdstk
# ------------------------------------------------------------------------
import pathlib
import sys

import gdstk

# ------------------------------------------------------------------------
# layers (GDS layer, datatype)
# ------------------------------------------------------------------------
TAP      = (65, 44)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
MET3_LBL = (70, 5)
MET3_PIN = (70, 16)
VIA3     = (70, 44)
MET4     = (71, 20)
MET4_LBL = (71, 5)
MET4_PIN = (71, 16)
CAPM     = (89, 44)
PSDM     = (94, 20)
BOUNDARY = (235, 4)

# ------------------------------------------------------------------------
# geometry (um)
# ------------------------------------------------------------------------
SIDE      = 22.21                        # capm square of the 1 pF unit
ENCLOSE   = 0.14                         # met3 plate beyond capm (capm.3)
GAP       = 2.00                         # capm to capm, plates 1.72 apart (capm.2b asks 1.2)
PITCH     = SIDE + GAP
BAR       = 0.60                         # met4 cross on every top plate
STRAP     = 2.00                         # met3 strap between plates of one net
STRAP_AT  = 3.00                         # strap offset from the capm edge, clear of the cross
TRACK     = 0.60                         # met3 spine tracks
TRACK_GAP = 1.20
MARGIN    = 1.45                         # capm to spine track (capm.11 asks 1.34 in Magic)
TIE_AT    = 3.00                         # capm edge of the dummy ring to the ptap ring's centre
EDGE      = 1.50                         # ptap ring's centre to the cell edge
COLUMNS   = 20                           # with the dummy ring
ROWS      = 14

# Magic counts met4 over a bottom plate as capacitance between the plates
# (8 fF a unit for the cross), since its capm layer does not shield met4
# from met3. Every unit, dummies too, carries the same cross, so that this
# scales all four capacitors alike and leaves their ratio alone.

# Spine tracks from left to right. Each net's mirror sits at the mirrored
# place. Neighbours are either a capacitor's own two nets or a net and a vss
# shield, because a track's coupling to any other filter node (an X node to
# an output or a virtual ground) is fixed capacitance that the in-use
# tracking sees at every code.
SPINE_NETS = ["vgp", "outp", "vss", "xp", "xn", "vss", "outn", "vgn"]
SPINE      = 2 * MARGIN + len(SPINE_NETS) * TRACK + (len(SPINE_NETS) - 1) * TRACK_GAP
AXIS       = COLUMNS // 2                # the spine lies left of this column

# top plate, bottom plate
GROUPS = {
    "c2p":   ("vgp", "outp"),
    "c2n":   ("vgn", "outn"),
    "cxa":   ("xp", "xn"),
    "cxb":   ("xn", "xp"),
    "crep":  ("vrep", "vss"),
    "dummy": ("vss", "vss"),
}
MIRROR = {"c2p": "c2n", "c2n": "c2p", "cxa": "cxb", "cxb": "cxa", "crep": "crep"}
COUNTS = {"c2p": 16, "c2n": 16, "cxa": 18, "cxb": 18, "crep": 148}

cell = gdstk.Cell("cap_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via3(x, y):
    square(VIA3, x, y, 0.2)


# ------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------
# The filter's 68 units fill 8 columns by 10 rows astride the spine, mostly
# in runs of four units of one capacitor, and the replica's 148 fill the
# rest of the 18 by 12 array. The left half's rows 6 to 10 repeat rows 5 to
# 1 with p and n exchanged, and the right half mirrors the left with p and
# n exchanged. C2p then mirrors C2n, each capacitor and each orientation of
# Cx is symmetric about the array's centre, and a linear gradient in x or in
# y cancels between the replica and the filter.
FILTER_LEFT = [
    ["cxa"] * 4,
    ["c2p"] * 4,
    ["cxb"] * 4,
    ["c2n"] * 4,
    ["crep"] * 3 + ["cxa"],
]
FILTER_COLUMNS = range(5, 9)             # inner columns, the last next to the spine


def floorplan():
    inner_columns, inner_rows = COLUMNS - 2, ROWS - 2
    plan = {(c, r): "crep" for c in range(inner_columns) for r in range(inner_rows)}
    left = FILTER_LEFT + [[MIRROR[g] for g in row] for row in reversed(FILTER_LEFT)]
    for r, row in enumerate(left, start=1):
        for c, group in zip(FILTER_COLUMNS, row):
            plan[(c, r)] = group
            plan[(inner_columns - 1 - c, r)] = MIRROR[group]
    units = {(c + 1, r + 1): g for (c, r), g in plan.items()}
    for col in range(COLUMNS):
        for row in range(ROWS):
            units.setdefault((col, row), "dummy")

    # counts of the schematic, and every centroid on the array's centre
    for group, count in COUNTS.items():
        places = [place for place, g in units.items() if g == group]
        assert len(places) == count, group
        for axis, size in ((0, COLUMNS), (1, ROWS)):
            assert 2 * sum(p[axis] for p in places) == count * (size - 1), group
    return units


def origin(col, row):
    """Lower left corner of a unit's capm."""
    return col * PITCH + (SPINE - GAP if col >= AXIS else 0.0), row * PITCH


def middle(col, row):
    x, y = origin(col, row)
    return x + SIDE / 2, y + SIDE / 2


# ------------------------------------------------------------------------
# unit, straps and jumpers
# ------------------------------------------------------------------------
def unit(col, row):
    """Plates and the met4 cross with its via3 rows, the same on every unit."""
    x, y = origin(col, row)
    xm, ym = middle(col, row)
    rect(CAPM, x, y, x + SIDE, y + SIDE)
    rect(MET3, x - ENCLOSE, y - ENCLOSE, x + SIDE + ENCLOSE, y + SIDE + ENCLOSE)
    rect(MET4, x, ym - BAR / 2, x + SIDE, ym + BAR / 2)
    rect(MET4, xm - BAR / 2, y, xm + BAR / 2, y + SIDE)
    for k in range(11):
        for offset in (0.5 + k, -0.5 - k):
            via3(xm + offset, ym)
            via3(xm, ym + offset)


def link(first, second, top, bottom):
    """Joins the crosses of two neighbours in met4, or their plates in met3."""
    (c0, r0), (c1, r1) = first, second
    x0, y0 = origin(c0, r0)
    x1, y1 = origin(c1, r1)
    xm, ym = middle(c0, r0)
    if r0 == r1:
        if top:
            rect(MET4, x0 + SIDE, ym - BAR / 2, x1, ym + BAR / 2)
        if bottom:
            rect(MET3, x0 + SIDE, y0 + STRAP_AT, x1, y0 + STRAP_AT + STRAP)
    else:
        if top:
            rect(MET4, xm - BAR / 2, y0 + SIDE, xm + BAR / 2, y1)
        if bottom:
            rect(MET3, x0 + STRAP_AT, y0 + SIDE, x0 + STRAP_AT + STRAP, y1)


# ------------------------------------------------------------------------
# spine
# ------------------------------------------------------------------------
# Each filter run reaches its tracks from the unit next to the spine. Four
# stub levels per row keep the left and the right units' stubs apart. The
# right unit's stubs are the left unit's turned about the row's centre on
# the axis, so a net and its mirror get stubs of the same shape.
TOP_LEVEL    = 3.0                       # above the row's middle on the left
BOTTOM_LEVEL = -7.0


def track_at(index):
    left = origin(AXIS - 1, 0)[0] + SIDE
    return left + MARGIN + TRACK / 2 + index * (TRACK + TRACK_GAP)


def track_x(net):
    return track_at(SPINE_NETS.index(net))


def spine_stubs(col, row, top, bottom):
    x, _ = origin(col, row)
    _, ym = middle(col, row)
    side = 1 if col < AXIS else -1
    edge = x + SIDE if side > 0 else x
    lift = side * TOP_LEVEL
    drop = side * BOTTOM_LEVEL

    # top plate: cross extended, riser, stub
    rect(MET4, edge, ym - BAR / 2, edge + side * 0.8, ym + BAR / 2)
    rect(MET4, edge + side * 0.2, ym, edge + side * 0.8, ym + lift)
    reach = track_x(top) + side * TRACK / 2
    rect(MET4, edge + side * 0.2, ym + lift - BAR / 2, reach, ym + lift + BAR / 2)
    via3(track_x(top), ym + lift)

    # bottom plate: met3 tab, via3, stub
    rect(MET3, edge, ym + drop - 0.3, edge + side * 0.75, ym + drop + 0.3)
    via3(edge + side * 0.45, ym + drop)
    reach = track_x(bottom) + side * TRACK / 2
    rect(MET4, edge + side * 0.2, ym + drop - BAR / 2, reach, ym + drop + BAR / 2)
    via3(track_x(bottom), ym + drop)


# ------------------------------------------------------------------------
# ptap ring and dummy ties
# ------------------------------------------------------------------------
def contacts(layer, size, pitch, x0, y0, x1, y1):
    """A row or a column of squares inside a strip, centred in it."""
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - size) / pitch) + 1)
    start = -(count - 1) * pitch / 2
    for i in range(count):
        if horizontal:
            square(layer, (x0 + x1) / 2 + start + i * pitch, (y0 + y1) / 2, size)
        else:
            square(layer, (x0 + x1) / 2, (y0 + y1) / 2 + start + i * pitch, size)


def ring_side(x0, y0, x1, y1):
    """One straight side of the ptap ring along its centre line."""
    horizontal = x1 - x0 > y1 - y0
    rect(TAP, x0 - 0.205, y0 - 0.205, x1 + 0.205, y1 + 0.205)
    rect(PSDM, x0 - 0.33, y0 - 0.33, x1 + 0.33, y1 + 0.33)
    rect(LI, x0 - 0.085, y0 - 0.085, x1 + 0.085, y1 + 0.085)
    rect(MET1, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    # contacts stop short of the corners, where the sides cross
    ends = (x0 + 0.5, y0, x1 - 0.5, y1) if horizontal else (x0, y0 + 0.5, x1, y1 - 0.5)
    contacts(LICON, 0.17, 0.5, *ends)
    contacts(MCON, 0.17, 0.5, *ends)


def dummy_tie(col, row, dx, dy, ring):
    """Ties a dummy's cross to its plate outside the capm, and the plate to the ptap ring."""
    x, y = origin(col, row)
    xm, ym = middle(col, row)
    if dy:
        edge = y + SIDE if dy > 0 else y
        rect(MET4, xm - BAR / 2, edge, xm + BAR / 2, edge + dy * 1.0)
        rect(MET3, xm - 0.5, edge, xm + 0.5, ring + dy * 0.5)
        via3(xm, edge + dy * 0.6)
        rect(MET2, xm - 0.6, ring - 0.3, xm + 0.6, ring + 0.3)
        square(VIA1, xm - 0.3, ring, 0.15)
        square(VIA2, xm + 0.3, ring, 0.2)
    else:
        edge = x + SIDE if dx > 0 else x
        rect(MET4, edge, ym - BAR / 2, edge + dx * 1.0, ym + BAR / 2)
        rect(MET3, edge, ym - 0.5, ring + dx * 0.5, ym + 0.5)
        via3(edge + dx * 0.6, ym)
        rect(MET2, ring - 0.3, ym - 0.6, ring + 0.3, ym + 0.6)
        square(VIA1, ring, ym - 0.3, 0.15)
        square(VIA2, ring, ym + 0.3, 0.2)


# ------------------------------------------------------------------------
# array
# ------------------------------------------------------------------------
units = floorplan()
for place in units:
    unit(*place)

# vrep leaves upward between two dummies of the top row, one column left
# of the spine, so those two are not joined. vss leaves through the mirrored
# gap right of the spine.
VREP_GAP = (AXIS - 2, ROWS - 1)
VSS_GAP  = (AXIS, ROWS - 1)

for (col, row), group in units.items():
    for neighbour in ((col + 1, row), (col, row + 1)):
        if neighbour not in units:
            continue
        across_spine = col == AXIS - 1 and neighbour[0] == AXIS
        if across_spine and row > 1:
            continue
        if (col, row) == VREP_GAP and neighbour[1] == row:
            continue
        other = units[neighbour]
        top = GROUPS[group][0] == GROUPS[other][0]
        bottom = GROUPS[group][1] == GROUPS[other][1]
        link((col, row), neighbour, top, bottom)

for row in range(2, ROWS - 2):
    for col in (AXIS - 1, AXIS):
        spine_stubs(col, row, *GROUPS[units[(col, row)]])

# ring of ties around the dummies
x_low, y_low = origin(0, 0)
x_high, y_high = origin(COLUMNS - 1, ROWS - 1)
x_high, y_high = x_high + SIDE, y_high + SIDE
ring_left, ring_right = x_low - TIE_AT, x_high + TIE_AT
ring_bottom, ring_top = y_low - TIE_AT, y_high + TIE_AT
ring_side(ring_left, ring_bottom, ring_right, ring_bottom)
ring_side(ring_left, ring_top, ring_right, ring_top)
ring_side(ring_left, ring_bottom, ring_left, ring_top)
ring_side(ring_right, ring_bottom, ring_right, ring_top)
for col in range(COLUMNS):
    dummy_tie(col, 0, 0, -1, ring_bottom)
    dummy_tie(col, ROWS - 1, 0, 1, ring_top)
for row in range(ROWS):
    dummy_tie(0, row, -1, 0, ring_left)
    dummy_tie(COLUMNS - 1, row, 1, 0, ring_right)

# ------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------
# Every port is labelled at the top edge, the filter's on the spine's met3
# tracks, vrep and vss on met4 lines up the gaps beside the spine.
cell_top = ring_top + EDGE
_, y_first = middle(AXIS - 1, 2)
track_bottom = y_first + BOTTOM_LEVEL - BAR
vss_x = origin(*VSS_GAP)[0] + SIDE + GAP / 2
for index, net in enumerate(SPINE_NETS):
    x = track_at(index)
    if net == "vss":
        # shield, tied at the ring's height by a met4 jog to the vss line
        rect(MET3, x - TRACK / 2, track_bottom, x + TRACK / 2, ring_top + TRACK / 2)
        via3(x, ring_top)
        rect(MET4, x - BAR / 2, ring_top - BAR / 2, vss_x, ring_top + BAR / 2)
        continue
    rect(MET3, x - TRACK / 2, track_bottom, x + TRACK / 2, cell_top)
    rect(MET3_PIN, x - TRACK / 2, cell_top - 1.0, x + TRACK / 2, cell_top)
    cell.add(gdstk.Label(net, (snap(x), snap(cell_top - 0.5)),
                         layer=MET3_LBL[0], texttype=MET3_LBL[1]))

for net, (col, row), start_row in (("vrep", VREP_GAP, ROWS - 2), ("vss", VSS_GAP, ROWS - 1)):
    x = origin(col, row)[0] + SIDE + GAP / 2
    _, y = middle(col, start_row)
    rect(MET4, x - BAR / 2, y - BAR / 2, x + BAR / 2, cell_top)
    rect(MET4_PIN, x - BAR / 2, cell_top - 1.0, x + BAR / 2, cell_top)
    cell.add(gdstk.Label(net, (snap(x), snap(cell_top - 0.5)),
                         layer=MET4_LBL[0], texttype=MET4_LBL[1]))

x_min, y_min = ring_left - EDGE, ring_bottom - EDGE
x_max = ring_right + EDGE
rect(BOUNDARY, x_min, y_min, x_max, cell_top)

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(out)
print(f"{out}: {x_max - x_min:.1f} x {cell_top - y_min:.1f} um")

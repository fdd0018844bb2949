#!/usr/bin/env python3
# ------------------------------------------------------------------------
# opamp_fd.py    draws the opamp_fd op-amp with gdstk
# ------------------------------------------------------------------------
import itertools
import pathlib
import sys

import gdstk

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
VIA1     = (68, 44)
MET2     = (69, 20)
VIA2     = (69, 44)
MET3     = (70, 20)
MET3_LBL = (70, 5)
MET3_PIN = (70, 16)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
NPC      = (95, 20)
RPM      = (86, 20)
LVTN     = (125, 44)
BOUNDARY = (235, 4)

# ------------------------------------------------------------------------
# geometry (um)
# ------------------------------------------------------------------------
SD        = 0.36                         # source or drain between gates
ISLAND    = 0.80                         # diffusion to diffusion between islands
RING_GAP  = 0.80                         # device to tap ring
RING      = 0.41                         # tap ring width
PAD       = 0.27                         # poly under a gate contact
STUB_W    = 0.26
TRACK     = 0.50                         # met2 tracks in a channel
MARGIN    = 0.70                         # channel edge to its first track
TRUNK     = 1.00                         # met3 trunks at the left side
RAIL      = 2.00                         # vdd and vss trunks
HEAD      = 2.08                         # poly beyond a resistor body at each end
SEGMENT   = 18.0                         # resistor body per segment
RES_GAP   = 0.40                         # poly to poly between segments
CAP_GAP   = 3.00                         # capm to capm
BAR       = 0.60                         # met4 cross on a top plate
PORTS = "vip vim vop vom vsp vsm ib pd vdd vss".split()
FIRST_STAGE = ("n1p", "n1m")

cell = gdstk.Cell("opamp_fd")
drawing = False


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    if not drawing:
        return
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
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


# ------------------------------------------------------------------------
# devices of each row
# ------------------------------------------------------------------------
# An island is one diffusion: (width, length, lvt, fingers), each finger
# (gate, left net, right net). A unit is two fingers of one device around a
# shared drain, so the sources of neighbouring units touch.
def units(order, devices):
    fingers = []
    for letter in order:
        gate, drain, source = devices[letter]
        fingers += [(gate, source, drain), (gate, drain, source)]
    return fingers


def single(gate, drain, source):
    return [(gate, source, drain)]


DUMMY   = [("vss", "vss", "vss")]
DUMMY_P = [("vdd", "vdd", "vdd")]

# second-stage sinks, ABBA with one AB left over (centroids 0.13 finger apart)
SINKS = {"a": ("ib", "vop", "vss"), "b": ("ib", "vom", "vss")}
# input pair in common centroid, then the tail with the bias diode at its end
PAIR  = {"a": ("vip", "n1p", "tail"), "b": ("vim", "n1m", "tail")}
TAIL  = {"t": ("ib", "tail", "vss")}
# error pair in common centroid, its tail apart
ERROR = {"s": ("sense", "cmfb", "tailcm"), "r": ("vref", "cmref", "tailcm")}
CMTAIL = {"t": ("ib", "tailcm", "vss")}
# loads about the CMFB diodes, so the 1:2 mirror shares its centre
LOADS = {"a": ("cmfb", "n1p", "vdd"), "b": ("cmfb", "n1m", "vdd"),
         "s": ("cmfb", "cmfb", "vdd"), "r": ("cmref", "cmref", "vdd")}
# second-stage sources in common centroid
DRIVE = {"a": ("n1p", "vop", "vdd"), "b": ("n1m", "vom", "vdd")}

ROWS = [
    ("n", [(4.0, 0.5, False, DUMMY),
           (4.0, 0.5, False, units("abba" * 7 + "ab", SINKS)),
           (4.0, 0.5, False, DUMMY)]),
    ("n", [(6.0, 0.5, True, DUMMY),
           (6.0, 0.5, True, units("srrs" * 4, ERROR)),
           (6.0, 0.5, True, DUMMY),
           (5.0, 0.5, False, units("tt", CMTAIL)),
           (5.0, 0.5, False, DUMMY)]),
    # power-down and start-up nfets
    ("n", [(0.5, 0.15, False, single("pd", "pdb_core", "vss")),
           (1.0, 0.15, False, single("pd", "ib", "vss")),
           (1.0, 0.5, False, single("vop", "det", "vss")),
           (0.42, 0.15, False, single("pd", "det", "vss")),
           (1.0, 0.5, False, single("vom", "det", "vss")),
           (0.5, 0.15, False, single("pd", "pdb_cmfb", "vss")),
           (1.0, 0.15, False, single("pd", "vref", "vss")),
           (1.0, 0.15, False, single("pdb_cmfb", "rbot", "vss"))]),
    # power-down and start-up pfets
    ("p", [(1.0, 0.15, False, single("pd", "pdb_core", "vdd")),
           (0.42, 20.0, False, single("pd", "det", "vdd")),
           (1.0, 0.15, False, single("pd", "pdb_cmfb", "vdd")),
           (1.0, 0.15, False, single("pdb_cmfb", "cmfb", "vdd")),
           (1.0, 0.15, False, single("pdb_cmfb", "cmref", "vdd")),
           (2.0, 0.15, False, single("pd", "rtop", "vdd"))]),
    # The rows that touch n1p and n1m stand together below the resistors,
    # so these nets reach three channels close to each other and need no trunk.
    ("n", [(0.42, 1.0, False, single("det", "n1p", "vss")),
           (5.0, 0.5, True, DUMMY),
           (5.0, 0.5, True, units("abba" * 6, PAIR)),
           (5.0, 0.5, True, DUMMY),
           (0.42, 1.0, False, single("det", "n1m", "vss")),
           (4.0, 0.5, False, units("ttttt", TAIL) + single("ib", "ib", "vss")),
           (4.0, 0.5, False, DUMMY)]),
    ("p", [(1.0, 0.15, False, single("pdb_core", "n1p", "vdd")),
           (5.5, 0.25, False, DUMMY_P),
           (5.5, 0.25, False, units("absrba", LOADS)),
           (5.5, 0.25, False, DUMMY_P),
           (1.0, 0.15, False, single("pdb_core", "n1m", "vdd"))]),
    ("p", [(6.0, 0.2, False, DUMMY_P),
           (6.0, 0.2, False, units("abba" * 8, DRIVE)),
           (6.0, 0.2, False, DUMMY_P)]),
    # sense, nulling and reference resistors: (width, segments, length, ends)
    ("r", [(0.35, 1, SEGMENT, ("vss", "vss")),
           (1.41, 1, 6.6, ("n1p", "zp")),
           (0.69, 7, SEGMENT, ("vsp", "sense")),
           (0.35, 10, SEGMENT, ("rtop", "vref")),
           (0.35, 10, SEGMENT, ("vref", "rbot")),
           (0.69, 7, SEGMENT, ("vsm", "sense")),
           (1.41, 1, 6.6, ("n1m", "zm")),
           (0.35, 1, SEGMENT, ("vss", "vss"))]),
]

# Miller and sense capacitors above the resistors, mirrored about the
# middle: (side, top plate, bottom plate)
CAPS = [(17.17, "zp", "vop"), (9.85, "sense", "vsp"),
        (9.85, "sense", "vsm"), (17.17, "zm", "vom")]

pins = []          # (channel, net, x, y, layer) where a stub leaves toward a track


# ------------------------------------------------------------------------
# transistor rows
# ------------------------------------------------------------------------
def island_width(island):
    _, length, _, fingers = island
    return len(fingers) * (length + SD) + SD


def ring_side(x0, y0, x1, y1, implant, metal):
    rect(TAP, x0, y0, x1, y1)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    if x1 - x0 > y1 - y0:
        row_of(LICON, x0 + 0.5, x1 - 0.5, (y0 + y1) / 2, 0.17, 0.5)
    else:
        column(LICON, (x0 + x1) / 2, y0 + 0.5, y1 - 0.5, 0.17, 0.5)
    if metal:
        column(MCON, (x0 + x1) / 2, y0 + 0.5, y1 - 0.5, 0.17, 0.5)
        rect(MET1, (x0 + x1) / 2 - STUB_W / 2, y0 + 0.1, (x0 + x1) / 2 + STUB_W / 2, y1 - 0.1)


def mos_row(index, kind, islands, x, y):
    """Draws one row of islands in its tap ring; returns (width, height)."""
    implant = NSDM if kind == "n" else PSDM
    ring_implant = PSDM if kind == "n" else NSDM
    tallest = max(island[0] for island in islands)
    y0 = y + RING + RING_GAP
    ring_top = y0 + tallest + 0.75 + RING_GAP
    x_in = x + RING + RING_GAP
    for width, length, lvt, fingers in islands:
        x0 = x_in
        x1 = x0 + island_width((width, length, lvt, fingers))
        y1 = y0 + width
        rect(DIFF, x0, y0, x1, y1)
        rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        if lvt:
            rect(LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
        rect(NPC, x0, y1 + 0.27, x1, y1 + 0.75)
        contacts = []
        for j, (gate, left, right) in enumerate(fingers):
            g = x0 + SD + j * (length + SD)
            middle = g + length / 2
            pad = max(length, PAD)
            rect(POLY, g, y0 - 0.13, g + length, y1 + 0.3)
            rect(POLY, middle - pad / 2, y1 + 0.3, middle + pad / 2, y1 + 0.65)
            square(LICON, middle, y1 + 0.475, 0.17)
            rect(LI, middle - 0.085, y1 + 0.3, middle + 0.085, y1 + 0.65)
            square(MCON, middle, y1 + 0.475, 0.17)
            rect(MET1, middle - STUB_W / 2, y1 + 0.3, middle + STUB_W / 2, y1 + 0.65)
            contacts.append((gate, middle))
            if j + 1 < len(fingers):
                assert right == fingers[j + 1][1], (gate, right)

        # Neighbouring n1p or n1m gates share one bar and one stub, which
        # leaves the two nets' stubs far apart.
        for gate, run in itertools.groupby(contacts, key=lambda contact: contact[0]):
            positions = [position for _, position in run]
            if gate in FIRST_STAGE:
                rect(MET1, positions[0] - STUB_W / 2, y1 + 0.3, positions[-1] + STUB_W / 2, y1 + 0.65)
                positions = [(positions[0] + positions[-1]) / 2]
            for position in positions:
                pins.append((index + 1, gate, position, y1 + 0.3, "m1"))
        # Columns of an island that holds n1p or n1m keep their met1 to the
        # bottom end, so the first-stage drains meet no met1 along the gates.
        nets = [fingers[0][1]] + [right for _, _, right in fingers]
        top = y0 + 0.6 if width > 2 and set(nets) & set(FIRST_STAGE) else y1 + 0.03

        # Where the first-stage drains share an island with one source net
        # only, the sources join in an li strap below the diffusion. A source
        # between two drains of one net keeps no met1, and a bar across it
        # takes both drains to one stub.
        shared = set(nets) - set(FIRST_STAGE)
        strap = shared.pop() if top < y1 and len(shared) == 1 else None
        joined = {j for j, net in enumerate(nets) if net == strap and 0 < j < len(nets) - 1
                  and nets[j - 1] == nets[j + 1]}
        if strap:
            rect(LI, x0 + SD / 2 - 0.085, y0 - 0.55, x1 - SD / 2 + 0.085, y0 - 0.25)
        pitch = length + SD
        for j, net in enumerate(nets):
            xs = x0 + SD / 2 + j * pitch
            column(LICON, xs, y0 + 0.06, y1 - 0.06, 0.17, 0.34)
            rect(LI, xs - 0.085, y0 - (0.55 if net == strap else 0.04), xs + 0.085, y1 + 0.04)
            if j in joined:
                rect(MET1, xs - pitch - STUB_W / 2, y0, xs + pitch + STUB_W / 2, y0 + 0.3)
                pins.append((index, nets[j - 1], xs, y0 + 0.3, "m1"))
                continue
            column(MCON, xs, y0 + 0.06, min(y1, top) - 0.06, 0.17, 0.36)
            rect(MET1, xs - STUB_W / 2, y0, xs + STUB_W / 2, top)
            if j - 1 not in joined and j + 1 not in joined:
                pins.append((index, net, xs, top, "m1"))
        x_in = x1 + ISLAND
    x_out = x_in - ISLAND + RING_GAP
    right = x_out + RING

    # tap ring, tied at both lower corners
    for y_side in (y, ring_top):
        ring_side(x, y_side, right, y_side + RING, ring_implant, False)
    for x_side in (x, x_out):
        ring_side(x_side, y, x_side + RING, ring_top + RING, ring_implant, True)
        pins.append((index, "vss" if kind == "n" else "vdd", x_side + RING / 2, y + 0.4, "m1"))
    if kind == "p":
        rect(NWELL, x - 0.3, y - 0.3, right + 0.3, ring_top + RING + 0.3)
    return right - x, ring_top + RING - y


# ------------------------------------------------------------------------
# resistor row
# ------------------------------------------------------------------------
def tie(x, y0, y1, index):
    """Vertical substrate tie to vss, its stub leaving from the bottom."""
    rect(TAP, x - 0.205, y0, x + 0.205, y1)
    rect(PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    column(LICON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    rect(LI, x - 0.085, y0 - 0.1, x + 0.085, y1 + 0.1)
    column(MCON, x, y0 + 0.06, y1 - 0.06, 0.17, 0.36)
    rect(MET1, x - STUB_W / 2, y0 - 0.1, x + STUB_W / 2, y1 + 0.1)
    pins.append((index, "vss", x, y0 - 0.1, "m1"))


def head(x, y0, width, net, channel, top):
    """Contacts of one head; a pin when the head is a resistor's end."""
    slots = max(1, int((width - 0.16 + 0.17) / 0.36))
    start = x + width / 2 - (slots * 0.19 + (slots - 1) * 0.17) / 2
    for k in range(slots):
        rect(LICON, start + k * 0.36, y0 + 0.08, start + k * 0.36 + 0.19, y0 + 2.08)
    rect(LI, x, y0, x + width, y0 + 2.16)
    if net is None:
        return
    middle = x + width / 2
    column(MCON, middle, y0 + 0.1, y0 + 2.06, 0.17, 0.36)
    rect(MET1, middle - STUB_W / 2, y0 + 0.03, middle + STUB_W / 2, y0 + 2.13)
    pins.append((channel, net, middle, y0 + 2.13 if top else y0 + 0.03, "m1"))


def res_row(index, resistors, x, y):
    x_unit = x + 1.5
    lengths = []
    for width, segments, length, (first, last) in resistors:
        total = length + 2 * HEAD
        lengths.append(total)
        dummy = first == last == "vss"
        for k in range(segments):
            rect(POLY, x_unit, y, x_unit + width, y + total)
            rect(POLY_RES, x_unit, y + HEAD, x_unit + width, y + total - HEAD)
            # heads alternate top and bottom, so the chain runs as a meander
            bottom_net = first if k == 0 and not dummy else None
            top_net = None
            if k == segments - 1 and not dummy:
                if segments % 2:
                    top_net = last
                else:
                    bottom_net = last
            head(x_unit, y, width, "vss" if dummy else bottom_net, index, False)
            head(x_unit, y + total - 2.16, width, top_net, index + 1, True)
            if dummy:
                middle = x_unit + width / 2
                rect(MET1, middle - STUB_W / 2, y + 0.03, middle + STUB_W / 2, y + total - 0.03)
                column(MCON, middle, y + total - 2.06, y + total - 0.1, 0.17, 0.36)
            if k + 1 < segments:
                y_join = y + total - 2.16 if k % 2 == 0 else y
                rect(LI, x_unit, y_join, x_unit + 2 * width + RES_GAP, y_join + 2.16)
            x_unit += width + RES_GAP
    x_last = x_unit - RES_GAP
    top = max(lengths)
    for layer, grow in ((PSDM, 0.11), (NPC, 0.095), (RPM, 0.2)):
        rect(layer, x + 1.5 - grow, y - grow, x_last + grow, y + top + grow)
    for x_tie in (x, x_last + 1.5):
        tie(x_tie, y, y + top, index)
    return x_last + 1.5 - x, top


# ------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------
def capacitor(x, y, side, top_net, bottom_net, channel):
    """MIM above a channel: met4 cross on capm, both plates led down in met3."""
    xm, ym = x + side / 2, y + side / 2
    rect(CAPM, x, y, x + side, y + side)
    rect(MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    rect(MET4, x, ym - BAR / 2, x + side, ym + BAR / 2)
    rect(MET4, xm - BAR / 2, y - 2.0, xm + BAR / 2, y + side)
    steps = int((side / 2 - 0.9) / 1.0)
    for k in range(steps + 1):
        for offset in (0.5 + k, -0.5 - k):
            square(VIA3, xm + offset, ym, 0.2)
            square(VIA3, xm, ym + offset, 0.2)
    # top plate through via3 clear of the bottom plate (capm.2b, capm.11)
    square(VIA3, xm, y - 1.7, 0.2)
    rect(MET3, xm - 0.3, y - 2.0, xm + 0.3, y - 1.45)
    pins.append((channel, top_net, xm, y - 1.45, "m3"))
    rect(MET3, x + 0.5, y - 0.14, x + 1.1, y - 0.5)
    pins.append((channel, bottom_net, x + 0.8, y - 0.14, "m3"))
    return side + CAP_GAP


# ------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------
def place(heights, origin_y):
    """Draws rows over their channels; returns the channels' positions."""
    y = origin_y
    channel_y = []
    for index, (kind, contents) in enumerate(ROWS):
        channel_y.append(y)
        y += heights.get(index, 2 * MARGIN)
        if kind == "r":
            size = res_row(index, contents, 0.0, y)
        else:
            size = mos_row(index, kind, contents, 0.0, y)
        y += size[1]
    channel_y.append(y)
    y += heights.get(len(ROWS), 2 * MARGIN) + 1.0
    x = 0.0
    for side, top_net, bottom_net in CAPS:
        x += capacitor(x, y, side, top_net, bottom_net, len(ROWS))
    return channel_y


# ------------------------------------------------------------------------
# track order in a channel
# ------------------------------------------------------------------------
def track_order(channel, nets, middle):
    """Tracks of a channel from the bottom, None where one is left empty."""

    def rank(net):
        ys = [y for c, n, _, y, _ in pins if c == channel and n == net]
        below = any(y < middle for y in ys)
        above = any(y > middle for y in ys)
        return (0 if below and not above else 1 if below else 2)

    def neighbours(order):
        """First-stage nets on adjacent tracks."""
        return sum(1 for a, b in zip(order, order[1:]) if {a, b} == set(FIRST_STAGE))

    def clashes(order):
        """Gate stubs that pass a source or drain stub of another net."""
        level = {net: i for i, net in enumerate(order)}
        ups = [(x, level[n], n) for c, n, x, y, layer in pins
               if c == channel and layer == "m1" and y < middle]
        downs = [(x, level[n], n) for c, n, x, y, layer in pins
                 if c == channel and layer == "m1" and y > middle]
        return sum(1 for x, high, net in ups for other_x, low, other in downs
                   if net != other and high >= low and abs(x - other_x) < STUB_W + 0.14)

    # Nets with stubs from both sides take the middle tracks, in the order
    # that leaves no two stubs of different nets side by side.
    ordered = sorted(nets, key=rank)
    both = [net for net in ordered if rank(net) == 1]
    first = ordered.index(both[0]) if both else 0
    ordered = min((ordered[:first] + list(order) + ordered[first + len(both):]
                   for order in itertools.permutations(both)),
                  key=lambda order: (clashes(order), neighbours(order)))

    # A quiet net between n1p and n1m where their stubs let one pass
    if neighbours(ordered):
        low = min(ordered.index(net) for net in FIRST_STAGE)
        for quiet in ("vdd", "vss", "ib", "vref"):
            if quiet not in ordered:
                continue
            trial = [net for net in ordered if net != quiet]
            trial.insert(low + 1 - (ordered.index(quiet) < low), quiet)
            if not clashes(trial) and not neighbours(trial):
                ordered = trial
                break

    # n1p and n1m next to the row that they come from, a quiet net between
    # them and an empty track either side
    for group in (0, 2):
        members = [net for net in ordered if rank(net) == group]
        if all(net in members for net in FIRST_STAGE):
            others = [net for net in members if net not in FIRST_STAGE]
            quiet = [net for net in ("tail", "vss", "vdd", "ib", "vref") if net in others][:1]
            others = [net for net in others if net not in quiet]
            start = ordered.index(members[0])
            near = ["n1p"] + quiet + ["n1m"]
            ordered[start:start + len(members)] = near + others if group == 0 else others + near
    slots = []
    for net in ordered:
        if net in FIRST_STAGE and slots and slots[-1] is not None:
            slots.append(None)
        slots.append(net)
        if net in FIRST_STAGE:
            slots.append(None)
    while slots and slots[-1] is None:
        slots.pop()
    while slots and slots[0] is None:
        slots.pop(0)
    return slots


# first pass: the nets that reach each channel
first_y = place({}, 0.0)
reach = {}
for channel, net, _, _, _ in pins:
    reach.setdefault(channel, [])
    if net not in reach[channel]:
        reach[channel].append(net)
heights = {c: 2 * MARGIN + TRACK * len(track_order(c, nets, first_y[c] + MARGIN))
           for c, nets in reach.items()}

pins.clear()
drawing = True
channel_y = place(heights, 0.0)

# ------------------------------------------------------------------------
# channels and trunks
# ------------------------------------------------------------------------
# Each net that reaches a channel gets its own met2 track there. Gates
# come up from the row below to the lower tracks, sources and drains come
# down from the row above to the upper ones, so their met1 stubs never
# meet. Nets of more than one channel, and every port, run up met3 trunks
# at the left side.
spread = [net for net in {n for nets in reach.values() for n in nets}
          if net in PORTS or sum(net in nets for nets in reach.values()) > 1
          if net not in FIRST_STAGE]
trunks = ["vss", "vdd"] + [n for n in PORTS if n not in ("vss", "vdd")] + \
         sorted(n for n in spread if n not in PORTS)
x_left = -3.0
trunk_x = {}
for net in trunks:
    width = RAIL if net in ("vss", "vdd") else 0.4
    x_left -= width / 2
    trunk_x[net] = (x_left, width)
    x_left -= width / 2 + (TRUNK - 0.4)

# n1p and n1m join their channels by a met3 link dropped from the nulling
# resistor's head, clear of the trunks, to keep their wiring short.
link_x = {net: x for c, net, x, _, _ in pins if net in FIRST_STAGE and c == len(ROWS) - 1}

span = {}
stubs = []
for channel, nets in reach.items():
    slots = track_order(channel, nets, channel_y[channel] + heights[channel] / 2)
    for i, net in enumerate(slots):
        if net is None:
            continue
        y_track = channel_y[channel] + MARGIN + TRACK / 2 + TRACK * i
        xs = []
        for c, n, x, y_pin, layer in pins:
            if c != channel or n != net:
                continue
            xs.append(x)
            end = y_track - 0.16 if y_pin > y_track else y_track + 0.16
            if layer == "m1":
                stubs.append((x, min(y_pin, end), max(y_pin, end), net, y_track))
            else:
                rect(MET3, x - 0.3, y_track - 0.2, x + 0.3, y_pin)
                square(VIA2, x, y_track, 0.2)
        if net in FIRST_STAGE:
            xs.append(link_x[net])
            square(VIA2, link_x[net], y_track, 0.2)
            span.setdefault(net, []).append(y_track)
        if net in trunk_x:
            x, width = trunk_x[net]
            xs += [x - width / 2 + 0.2, x + width / 2 - 0.2]
            row_of(VIA2, x - width / 2 + 0.1, x + width / 2 - 0.1, y_track, 0.2, 0.4)
            span.setdefault(net, []).append(y_track)
        rect(MET2, min(xs) - 0.2, y_track - 0.16, max(xs) + 0.2, y_track + 0.16)

# Stubs of one net closer than the met1 spacing are filled between and
# share one via.
vias = []
for i, (x, low, high, net, y_track) in enumerate(stubs):
    rect(MET1, x - STUB_W / 2, low, x + STUB_W / 2, high)
    if not any(abs(x - other_x) < 0.32 and y == y_track for other_x, y in vias):
        square(VIA1, x, y_track, 0.15)
        vias.append((x, y_track))
    for other_x, other_low, other_high, other, _ in stubs[i + 1:]:
        near = abs(x - other_x) < STUB_W + 0.14
        overlap = low < other_high + 0.14 and other_low < high + 0.14
        if near and overlap and net != other:
            sys.exit(f"stubs of {net} and {other} meet at x {x:.2f}, y {low:.2f}")
        if near and overlap:
            rect(MET1, min(x, other_x) - STUB_W / 2, max(low, other_low),
                 max(x, other_x) + STUB_W / 2, min(high, other_high))

# trunks, ports labelled at the bottom end
for net, ys in span.items():
    if net in FIRST_STAGE:
        x = link_x[net]
        rect(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        continue
    x, width = trunk_x[net]
    rect(MET3, x - width / 2, min(ys) - 0.3, x + width / 2, max(ys) + 0.3)
    if net in PORTS:
        rect(MET3_PIN, x - width / 2, min(ys) - 0.3, x + width / 2, min(ys) + 0.3)
        cell.add(gdstk.Label(net, (snap(x), snap(min(ys))),
                             layer=MET3_LBL[0], texttype=MET3_LBL[1]))

x_min, y_min = cell.bounding_box()[0]
x_max, y_max = cell.bounding_box()[1]
rect(BOUNDARY, x_min, y_min, x_max, y_max)

# ------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------
out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp_fd.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(out)
print(f"{out}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um")

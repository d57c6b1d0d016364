import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # registers SG13_dev

# PLACEMENT
UNIT = 14.855  # MIM unit side, 0.3334 pF
OFFSET = 7.3  # cancellation offset side, 0.081 pF
PITCH = 18.2  # unit pitch, wide enough for a TopMetal1 bridge and a via in every gap
CHANNEL = 4.005  # extra gap on the centre line for sense and inn
COLUMNS, ROWS = 14, 13  # array with its dummy ring
CENTRE = (13 * PITCH + UNIT + CHANNEL) / 2  # x of the centre line
BOTTOM_ROW = -20.0  # input pair, core cascodes, range switches
TOP_ROW = 246.0  # followers, follower cascodes, sinks
LEFT = {"bp": -3.0, "ap": -5.0, "vicm": -7.0, "vdd": -9.0}  # side tracks, mirrored on the right

# LAYERS
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
PIN = {1: (8, 2), 2: (10, 2)}
TEXT = {1: (8, 25), 2: (10, 25)}
TM1, TM2 = 6, 7

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("tia_core")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((grid(x1), grid(x2)))
    y1, y2 = sorted((grid(y1), grid(y2)))
    top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))


def square(layer, x, y, half):
    x, y = grid(x), grid(y)
    box(layer, x - half, y - half, x + half, y + half)


def device(pcell, x, y, rotate=False, **params):
    cell = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    trans = pya.DTrans(2 if rotate else 0, False, grid(x), grid(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    pins = pya.Region(cell.begin_shapes_rec(layout.layer(*PIN[1])))
    centres = [trans * pin.bbox().to_dtype(layout.dbu).center() for pin in pins.each()]
    return sorted(centres, key=lambda point: (point.x, point.y))


def via(x, y, bottom, topmost):
    # A 0.4 um pad meets both the endcap rule (V1.c1) and the minimum metal area (M2.d).
    x, y = grid(x), grid(y)
    for level in range(bottom, topmost):
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(bottom, topmost + 1):
        box(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def hwire(metal, y, x1, x2, width=0.5):
    box(METAL[metal], min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)


def vwire(metal, x, y1, y2, width=0.4):
    box(METAL[metal], x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)


def drop(x, y1, bottom, y2):
    # terminal at (x, y1) to the Metal4 trunk at y2, through a Metal3 riser
    via(x, y1, min(bottom, 3), max(bottom, 3))
    vwire(3, x, y1, y2)
    via(x, y2, 3, 4)


def top_drop(x, y, lowest):
    # Steps from TopMetal2 to a lower metal beside the array, outside every plate.
    x, y = grid(x), grid(y)
    box(VIA[6], x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    box(METAL[TM2], x - 1.2, y - 1.2, x + 1.2, y + 1.2)
    box(METAL[TM1], x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(METAL[5], x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    via(x, y, lowest, 5)


def port(name, metal, x, y):
    box(METAL[metal], x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(PIN[metal], x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    top.shapes(layout.layer(*TEXT[metal])).insert(pya.DText(name, grid(x), grid(y)))


class Mos:
    """nmos PCell with a gate strap above, a Metal1 source bus below and a Metal2 drain bus across."""

    def __init__(self, x, y, w, l, ng):
        device("nmos", x, y, w=f"{w * ng:g}u", l=f"{l}u", ng=ng)  # w is the finger width here
        pitch = l + 0.38
        self.x1, self.x2 = x, x + ng * pitch + 0.30
        gates = [x + 0.34 + l / 2 + pitch * k for k in range(ng)]
        strips = [x + 0.15 + pitch * k for k in range(ng + 1)]
        box(GATPOLY, gates[0] - l / 2 - 0.085, y + w + 0.12, gates[-1] + l / 2 + 0.085, y + w + 0.54)
        for gate in gates:
            box(CONT, gate - 0.08, y + w + 0.26, gate + 0.08, y + w + 0.42)
        box(METAL[1], gates[0] - 0.2, y + w + 0.2, gates[-1] + 0.2, y + w + 0.6)
        for strip in strips[0::2]:
            box(METAL[1], strip - 0.08, y - 0.7, strip + 0.08, y)
        box(METAL[1], self.x1, y - 1.1, self.x2, y - 0.7)
        for strip in strips[1::2]:
            via(strip, y + w / 2, 1, 2)
        box(METAL[2], self.x1, y + w / 2 - 0.25, self.x2, y + w / 2 + 0.25)
        self.gate, self.drain, self.source = y + w + 0.4, y + w / 2, y - 0.9


def taps(y, x1, x2, step=10.0):
    # ptap1 row joined by a Metal1 bus at its centre line
    count = int((x2 - x1) // step) + 1
    for k in range(count):
        device("ptap1", x1 + k * step - 0.39, y - 0.39, w="0.78u", l="0.78u")
    box(METAL[1], x1 - 0.39, y - 0.15, x1 + (count - 1) * step + 0.39, y + 0.15)


def mirror(x):
    return 2 * CENTRE - x


# MIM ARRAY
def column_x(column):
    return column * PITCH + (CHANNEL if column >= 7 else 0)


def role(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "DD" if (column, row) == (13, 6) else "R"
    distance = 6 - column if column <= 6 else column - 7
    inner = row - 1
    if inner == 5:
        return ["C1", "C1", "CD", "CD", "CD", "CO"][distance]
    if inner == 10 and distance == 5:
        return "DV"
    if inner in (4, 6):
        return "C2"
    return "C2B"


def plates(column, row):
    side = "p" if column <= 6 else "n"
    kind = role(column, row)
    if kind == "CD" and side == "p":
        return "inp", "inp"  # mirror of C_dum, a dummy on inp
    if kind == "CO" and side == "p":
        return "vss", "vss"  # mirror of the offset, a full unit on vss
    return {
        "C1": ("x" + side, "in" + side),
        "C2": ("x" + side, "vss"),
        "C2B": ("x" + side, "b" + side),
        "CD": ("drive", "inn"),
        "CO": ("drive", "inn"),
        "DD": ("drive", "drive"),
        "DV": ("vss", "vss"),
        "R": ("vss", "vss"),
    }[kind]


def side(column, row):
    return OFFSET if role(column, row) == "CO" and column >= 7 else UNIT


# The offset is centred in its unit's footprint, so the gaps around it stay as wide as elsewhere.
for column in range(COLUMNS):
    for row in range(ROWS):
        size = side(column, row)
        margin = (UNIT - size) / 2
        device("cmim", column_x(column) + margin, row * PITCH + margin, w=f"{size}u", l=f"{size}u")

# Plates of one net are bridged across each gap at its middle. A shorted dummy also gets a
# TopVia1 in the gap, so that LVS drops it.
half = UNIT / 2
for column in range(COLUMNS):
    for row in range(ROWS):
        here = plates(column, row)
        for other, horizontal in (((column + 1, row), True), ((column, row + 1), False)):
            if other[0] >= COLUMNS or other[1] >= ROWS:
                continue
            if horizontal and column == 6 and row != ROWS - 1:
                continue  # sense and inn run in the channel
            there = plates(*other)
            x, y = column_x(column), row * PITCH
            near = (UNIT - side(column, row)) / 2  # plate edges inside the footprints
            far = (UNIT - side(*other)) / 2
            if horizontal:
                gap = (x + UNIT + column_x(column + 1)) / 2
                start, end = x + UNIT - near, column_x(column + 1) + far
                bottom_bridge = (start + 0.1, y + half - 1.0, end - 0.1, y + half + 1.0)
                top_bridge = (start - 1.0, y + half - 1.0, end + 1.0, y + half + 1.0)
                centre = (gap, y + half)
            else:
                gap = y + UNIT + (PITCH - UNIT) / 2
                start, end = y + UNIT - near, y + PITCH + far
                bottom_bridge = (x + half - 1.0, start + 0.1, x + half + 1.0, end - 0.1)
                top_bridge = (x + half - 1.0, start - 1.0, x + half + 1.0, end + 1.0)
                centre = (x + half, gap)
            if here[1] == there[1]:
                box(METAL[5], *bottom_bridge)
            if here[0] == there[0]:
                box(METAL[TM1], *top_bridge)
            if here[0] == here[1] and here == there:
                square(VIA[5], *centre, 0.21)

# The drive ring unit has no shorted neighbour beside the offset, so it gets its own TopVia1 on a
# Metal5 stub into the gap. Without it drive would split into its top and bottom plates.
gap = (column_x(12) + UNIT + column_x(13)) / 2
drive_y = 6 * PITCH + half
box(METAL[5], gap - 1.0, drive_y - 1.0, column_x(13) - 0.1, drive_y + 1.0)
square(VIA[5], gap, drive_y, 0.21)

# sense and inn in the channel
mid_row = 6 * PITCH + half
inp_x, inn_x = CENTRE - 1.1, CENTRE + 1.1
box(METAL[5], column_x(6) + UNIT + 0.1, mid_row - 1.0, inp_x + 0.5, mid_row + 1.0)
box(METAL[5], inn_x - 0.5, mid_row - 1.0, column_x(7) - 0.1, mid_row + 1.0)
box(METAL[5], inp_x - 0.5, -8.2, inp_x + 0.5, mid_row + 1.0)
box(METAL[5], inn_x - 0.5, -14.2, inn_x + 0.5, mid_row + 1.0)

# C2B bottom plates leave under the ring on Metal4
bp_rows = [2 * PITCH + half, 10 * PITCH + half]
for y in bp_rows:
    left = column_x(1) - 1.3
    box(METAL[5], left - 0.2, y - 0.3, column_x(1), y + 0.3)
    via(left, y, 4, 5)
    hwire(4, y, LEFT["bp"], left)
    via(LEFT["bp"], y, 3, 4)
    right = column_x(12) + UNIT + 0.6 + 0.8
    box(METAL[5], column_x(12) + UNIT, y - 0.3, right + 0.2, y + 0.3)
    via(right, y, 4, 5)
    hwire(4, y, right, mirror(LEFT["bp"]))
    via(mirror(LEFT["bp"]), y, 3, 4)

# X nodes leave over their own units on TopMetal2
xp_x, xn_x = grid(column_x(6) + half), grid(column_x(7) + half)
xp_trunk, xn_trunk = 237.0, 239.5
for x, trunk in ((xp_x, xp_trunk), (xn_x, xn_trunk)):
    unit_top = grid(11 * PITCH + half)
    square(VIA[6], x, unit_top, 0.45)
    box(METAL[TM2], x - 1.2, unit_top - 1.2, x + 1.2, trunk)
    top_drop(x, trunk, 4)

# drive leaves from its ring unit
# The port sits just past the vdd track and clear of the gn divider, because drive running over one
# gate divider would couple into that follower gate alone.
box(METAL[5], column_x(13) + UNIT, drive_y - 0.5, mirror(LEFT["vdd"]) + 1.5, drive_y + 0.5)
via(mirror(LEFT["vdd"]) + 1.3, drive_y, 2, 5)
port("drive", 2, mirror(LEFT["vdd"]) + 1.3, drive_y)

# ring to vss, below and above
for x in (20.0, mirror(20.0)):
    box(METAL[5], x - 0.5, -3.0, x + 0.5, -0.5)
    via(x, -2.8, 3, 5)
    vwire(3, x, -2.8, -32.0)
    via(x, -32.0, 3, 4)
    box(METAL[5], x - 0.5, 233.5, x + 0.5, 235.7)
    via(x, 235.5, 3, 5)
    vwire(3, x, 235.5, 243.4)
    via(x, 243.4, 3, 4)


# INPUT STAGE
# ABBA: xm1 halves outside, xm2 halves inside
y = BOTTOM_ROW
a1, b1, b2, a2 = [Mos(CENTRE + offset, y, 2.5, 0.13, 32) for offset in (-37.74, -18.12, 1.5, 21.12)]
cascode_p = Mos(CENTRE - 50.24, y, 2.5, 0.13, 20)
cascode_n = Mos(CENTRE + 39.74, y, 2.5, 0.13, 20)
switch_n = Mos(204.0, y, 5, 0.13, 20)
switch_p = Mos(mirror(switch_n.x2), y, 5, 0.13, 20)

box(METAL[1], a1.x1, y - 1.1, a2.x2, y - 0.7)  # common source
box(METAL[1], b1.x2 - 0.6, y + 2.7, b2.x1 + 0.6, y + 3.1)  # inn gates
box(METAL[2], b1.x2 - 0.2, y + 1.0, b2.x1 + 0.2, y + 1.5)  # dn drains
taps(y - 4.4, CENTRE - 50, CENTRE + 50)
taps(y - 4.4, switch_p.x1, switch_p.x2)
taps(y - 4.4, switch_n.x1, switch_n.x2)
for x in (CENTRE - 19.62, CENTRE, CENTRE + 19.62):
    box(METAL[1], x - 0.3, y - 4.4, x + 0.3, y - 0.9)
for x in (switch_p.x1 + 0.3, switch_n.x2 - 0.3):
    box(METAL[1], x - 0.3, y - 4.4, x + 0.3, y - 0.9)

# trunks of the input stage
vdd_low, inp_trunk, vcasc_trunk, inn_trunk = -5.0, -8.0, -11.0, -14.0
dp_trunk, dn_trunk, vss_low, a_trunk, vicm_low, range_trunk = -27.0, -29.5, -32.0, -34.5, -42.0, -45.0

via(inp_x, inp_trunk, 4, 5)
for x in (CENTRE - 29.4, CENTRE + 29.4):
    drop(x, a1.gate, 1, inp_trunk)
via(inn_x, inn_trunk, 3, 5)
vwire(3, inn_x, inn_trunk, b2.gate)
via(inn_x, b2.gate, 1, 3)
drop(CENTRE - 25.0, y + 1.25, 2, dp_trunk)
drop(CENTRE + 25.0, y + 1.25, 2, dp_trunk)
drop(CENTRE, y + 1.25, 2, dn_trunk)
for x in (CENTRE - 33.0, CENTRE - 10.0, CENTRE + 10.0, CENTRE + 33.0):
    drop(x, a1.source, 1, vss_low)

drop(CENTRE - 47.0, a1.source, 1, dp_trunk)
drop(CENTRE + 47.0, a1.source, 1, dn_trunk)
drop(CENTRE - 45.0, a1.gate, 1, vcasc_trunk)
drop(CENTRE + 45.0, a1.gate, 1, vcasc_trunk)
drop(CENTRE - 42.0, y + 1.25, 2, a_trunk)
drop(mirror(CENTRE - 42.0), y + 1.25, 2, a_trunk)

# range switches, drains to bp and bn
hwire(2, switch_p.drain, switch_p.x1, LEFT["bp"])
via(LEFT["bp"], switch_p.drain, 2, 3)
hwire(2, switch_n.drain, switch_n.x2, mirror(LEFT["bp"]))
via(mirror(LEFT["bp"]), switch_n.drain, 2, 3)
for x in (LEFT["bp"], mirror(LEFT["bp"])):
    vwire(3, x, switch_p.drain, bp_rows[1])
drop(switch_p.x1 + 4.5, switch_p.gate, 1, range_trunk)
drop(switch_n.x2 - 4.5, switch_n.gate, 1, range_trunk)
drop(switch_p.x1 + 2.5, switch_p.source, 1, vss_low)
drop(switch_n.x2 - 2.5, switch_n.source, 1, vss_low)

# R_L pair
for x in (CENTRE - 62.0, CENTRE + 58.0):
    low, high = device("rppd", x, -32.0, w="4u", l="12u")
    drop(x + 2.0, low.y, 1, a_trunk)
    drop(x + 2.0, high.y, 1, vdd_low)

# input bias, outside R_L
bias_pads = []
for x, signal in ((CENTRE - 73.0, inp_trunk), (CENTRE + 66.38, inn_trunk)):
    pads = device("rhigh", x, -39.0, w="0.5u", l="36u", b=9)
    inner, outer = (pads[1], pads[0]) if x < CENTRE else (pads[0], pads[1])
    drop(inner.x, inner.y, 1, signal)
    drop(outer.x, outer.y, 1, vicm_low)
    bias_pads.append(inner.x)

# core cascode bias: divider on the left, its capacitor below the array on the right
rct = device("rhigh", -14.5, -30.0, w="0.5u", l="120u", b=1)
rcb = device("rhigh", -18.5, -30.0, w="0.5u", l="120u", b=1)
drop(rct[0].x, rct[0].y, 1, vdd_low)
drop(rct[1].x, rct[1].y, 1, vcasc_trunk)
drop(rcb[0].x, rcb[0].y, 1, vcasc_trunk)
drop(rcb[1].x, rcb[1].y, 1, vicm_low)
cap_x, cap_y = 222.0, -43.0
device("cmim", cap_x, cap_y, w="25.82u", l="25.82u")
box(METAL[TM1], cap_x + 0.5, cap_y + 25.82 - 2.14, cap_x + 29.3, cap_y + 25.82 - 0.5)
box(VIA[5], cap_x + 28.0, cap_y + 25.82 - 1.53, cap_x + 28.42, cap_y + 25.82 - 1.11)
box(METAL[5], cap_x + 27.7, cap_y + 25.82 - 1.82, cap_x + 28.72, cap_y + 25.82 - 0.82)
drop(cap_x + 28.21, cap_y + 25.82 - 1.32, 5, vcasc_trunk)
box(METAL[5], cap_x - 2.5, vss_low - 0.5, cap_x, vss_low + 0.5)
via(cap_x - 2.0, vss_low, 4, 5)

hwire(4, inp_trunk, bias_pads[0], CENTRE + 29.4)
hwire(4, vcasc_trunk, rcb[0].x, cap_x + 28.21)
hwire(4, inn_trunk, inn_x, bias_pads[1])
hwire(4, dp_trunk, CENTRE - 47.0, CENTRE + 25.0)
hwire(4, dn_trunk, CENTRE, CENTRE + 47.0)
hwire(4, vss_low, 20.0, mirror(20.0), 1.0)
hwire(4, a_trunk, LEFT["ap"], CENTRE - 42.0)
hwire(4, a_trunk, mirror(CENTRE - 42.0), mirror(LEFT["ap"]))
hwire(4, vdd_low, rct[0].x, mirror(LEFT["vdd"]), 1.0)
hwire(4, vicm_low, rcb[1].x, mirror(LEFT["vicm"]))
hwire(4, range_trunk, switch_p.x1 + 4.5, switch_n.x2 - 4.5)
for name, trunk in (("ap", a_trunk), ("vicm", vicm_low), ("vdd", vdd_low)):
    via(LEFT[name], trunk, 3, 4)
    via(mirror(LEFT[name]), trunk, 3, 4)

port("sense", 2, bias_pads[0], inp_trunk)
via(bias_pads[0], inp_trunk, 2, 4)
port("vicm", 2, CENTRE, vicm_low)
via(CENTRE, vicm_low, 2, 4)
port("range", 2, CENTRE, range_trunk)
via(CENTRE, range_trunk, 2, 4)
port("vss", 2, CENTRE, vss_low)
via(CENTRE, vss_low, 2, 4)


# FOLLOWER STAGE
y = TOP_ROW
# ABBA: xmf1 halves outside, xmf2 halves inside
f1, g1, g2, f2 = [Mos(CENTRE + offset, y, 5, 0.13, 20) for offset in (-24.0, -12.0, 1.5, 13.5)]
fcas_p = Mos(CENTRE - 64.0, y, 10, 0.3, 48)
fcas_n = Mos(mirror(CENTRE - 64.0) - 32.94, y, 10, 0.3, 48)
sink_p = Mos(CENTRE - 86.0, y, 14, 0.35, 24)
sink_n = Mos(mirror(CENTRE - 86.0) - 17.82, y, 14, 0.35, 24)
box(METAL[1], g1.x2 - 0.6, y + 5.2, g2.x1 + 0.6, y + 5.6)  # gn gates
box(METAL[2], g1.x2 - 0.2, y + 2.25, g2.x1 + 0.2, y + 2.75)  # outn drains
box(METAL[1], g1.x2 - 0.2, y - 1.1, g2.x1 + 0.2, y - 0.7)  # xn sources
vss_high = 243.4
taps(vss_high, CENTRE - 90.0, CENTRE + 90.0)
for x in (CENTRE - 86.5, CENTRE - 52.0, CENTRE - 35.0, CENTRE + 35.0, CENTRE + 52.0, CENTRE + 86.5):
    via(x, vss_high, 1, 4)
hwire(4, vss_high, 20.0, mirror(20.0), 0.6)

gp_trunk, outp_trunk, outn_trunk, gn_trunk, vctl_trunk, vcas_trunk, vdd_high = 254.0, 256.0, 258.5, 261.0, 263.5, 266.0, 281.0

drop(CENTRE - 18.75, f1.source, 1, xp_trunk)
drop(CENTRE + 18.75, f1.source, 1, xp_trunk)
drop(CENTRE + 6.0, f1.source, 1, xn_trunk)
drop(CENTRE - 22.0, f1.gate, 1, gp_trunk)
drop(CENTRE + 22.0, f1.gate, 1, gp_trunk)
drop(CENTRE - 6.0, f1.gate, 1, gn_trunk)
drop(CENTRE - 15.5, f1.drain, 2, outp_trunk)
drop(CENTRE + 15.5, f1.drain, 2, outp_trunk)
drop(CENTRE, f1.drain, 2, outn_trunk)

for sign, cascode, sink, x_trunk in ((-1, fcas_p, sink_p, xp_trunk), (1, fcas_n, sink_n, xn_trunk)):
    drop(CENTRE + sign * 46.0, cascode.drain, 2, x_trunk)
    drop(CENTRE + sign * 50.0, cascode.gate, 1, vcas_trunk)
    drop(CENTRE + sign * 77.0, sink.gate, 1, vctl_trunk)
    # cp: cascode source to sink drain on a short Metal4 run
    via(CENTRE + sign * 60.0, cascode.source, 1, 4)
    drop(CENTRE + sign * 72.0, sink.drain, 2, cascode.source)
    hwire(4, cascode.source, CENTRE + sign * 60.0, CENTRE + sign * 72.0)
    # degeneration from the sink source to the tap row
    x = CENTRE + sign * 74.0 - 2.0
    low, high = device("rppd", x, vss_high + 0.55, w="4u", l="0.5u")
    box(METAL[1], x + 0.02, vss_high, x + 3.98, low.y)
    box(METAL[1], x + 0.02, high.y, x + 3.98, sink.source)

hwire(4, xp_trunk, CENTRE - 46.0, CENTRE + 18.75)
hwire(4, xn_trunk, CENTRE + 6.0, CENTRE + 46.0)
hwire(4, vctl_trunk, CENTRE - 77.0, CENTRE + 77.0)
port("vctl", 2, CENTRE - 30.0, vctl_trunk)
via(CENTRE - 30.0, vctl_trunk, 2, 4)

# R_D with a dummy on each side, dummies shorted to vdd
for k, signal in enumerate((None, outp_trunk, outn_trunk, None)):
    x = CENTRE - 12.0 + 6.0 * k
    low, high = device("rppd", x, 271.0, w="4u", l="5.95u")
    if signal is None:
        via(x + 2.0, low.y, 1, 3)
        via(x + 2.0, high.y, 1, 3)
        vwire(3, x + 2.0, low.y, vdd_high)
        via(x + 2.0, vdd_high, 3, 4)
    else:
        drop(x + 2.0, low.y, 1, signal)
        drop(x + 2.0, high.y, 1, vdd_high)
hwire(4, outp_trunk, CENTRE - 15.5, CENTRE + 15.5)
hwire(4, outn_trunk, CENTRE, CENTRE + 2.0)
port("outp", 2, CENTRE - 15.5, outp_trunk)
via(CENTRE - 15.5, outp_trunk, 2, 3)
port("outn", 2, CENTRE + 2.0, outn_trunk)
via(CENTRE + 2.0, outn_trunk, 2, 3)

# coupling capacitors, top plate on ap and an
for sign, a_track, g_trunk, gate_x in ((-1, LEFT["ap"], gp_trunk, CENTRE - 22.0), (1, mirror(LEFT["ap"]), gn_trunk, CENTRE - 6.0)):
    x = -24.0 if sign < 0 else mirror(-24.0) - 51.6
    device("cmim", x, 246.0, w="51.6u", l="51.6u")
    tab = x - 2.8 if sign < 0 else x + 51.6 + 2.8
    plate_edge = x + 1.0 if sign < 0 else x + 50.6
    box(METAL[TM1], tab + 0.7 * sign, 250.0, plate_edge, 251.64)
    box(VIA[5], tab - 0.21, 250.61, tab + 0.21, 251.03)
    box(METAL[5], tab - 0.5, 250.32, tab + 0.5, 251.32)
    via(tab, 250.82, 4, 5)
    hwire(4, 250.82, tab, a_track)
    via(a_track, 250.82, 3, 4)
    vwire(3, a_track, a_trunk, 250.82, 0.6)
    bottom_tab = x + 51.6 + 1.8 if sign < 0 else x - 1.8
    box(METAL[5], x + 51.6 if sign < 0 else x, g_trunk - 0.5, bottom_tab - 0.2 * sign, g_trunk + 0.5)
    via(bottom_tab, g_trunk, 4, 5)
    hwire(4, g_trunk, bottom_tab, gate_x)

# follower gate and cascode dividers, pads on top
# A right-hand copy is offset by its width less 0.4 um to mirror the left-hand one.
divider_pads = {}
for sign in (-1, 1):
    upper = device("rppd", mirror(-11.3) + 6.62 if sign > 0 else -11.3, 232.0, rotate=True, w="0.5u", l="121u", b=9)
    lower = device("rhigh", mirror(-19.74) + 5.26 if sign > 0 else -19.74, 232.0, rotate=True, w="0.5u", l="120u", b=7)
    g_trunk = gp_trunk if sign < 0 else gn_trunk
    vdd_pad = upper[1] if sign < 0 else upper[0]
    g_pad = upper[0] if sign < 0 else upper[1]
    drop(vdd_pad.x, vdd_pad.y, 1, vdd_high)
    drop(g_pad.x, g_pad.y, 1, g_trunk)
    g_pad2 = lower[1] if sign < 0 else lower[0]
    vicm_pad = lower[0] if sign < 0 else lower[1]
    drop(g_pad2.x, g_pad2.y, 1, g_trunk)
    divider_pads[sign] = vdd_pad, g_pad2
    track = LEFT["vicm"] if sign < 0 else mirror(LEFT["vicm"])
    drop(vicm_pad.x, vicm_pad.y, 1, 234.0)
    hwire(4, 234.0, vicm_pad.x, track)
    via(track, 234.0, 3, 4)
    vwire(3, track, vicm_low, 234.0)
    vdd_track = LEFT["vdd"] if sign < 0 else mirror(LEFT["vdd"])
    via(vdd_track, vdd_high, 3, 4)
    vwire(3, vdd_track, vdd_low, vdd_high, 0.8)
hwire(4, gn_trunk, CENTRE - 6.0, divider_pads[1][1].x)

fct = device("rhigh", -26.74, 232.0, rotate=True, w="0.5u", l="120u", b=3)
fcb = device("rhigh", -30.74, 232.0, rotate=True, w="0.5u", l="110u", b=0)
drop(fct[1].x, fct[1].y, 1, vdd_high)
drop(fct[0].x, fct[0].y, 1, vcas_trunk)
top_pad, low_pad = sorted(fcb, key=lambda point: -point.y)
drop(top_pad.x, top_pad.y, 1, vcas_trunk)
drop(low_pad.x, low_pad.y, 1, 108.0)
hwire(4, 108.0, low_pad.x, LEFT["vicm"])
via(LEFT["vicm"], 108.0, 3, 4)
hwire(4, vcas_trunk, top_pad.x, CENTRE + 50.0)
hwire(4, vdd_high, fct[1].x, divider_pads[1][0].x, 1.0)
hwire(4, gp_trunk, divider_pads[-1][1].x, CENTRE + 22.0)

# follower cascode capacitor above the cascode
cap_x, cap_y = CENTRE - 60.0, 270.0
device("cmim", cap_x, cap_y, w="25.82u", l="25.82u")
box(METAL[TM1], cap_x + 23.6, cap_y + 2.0, cap_x + 25.3, cap_y - 3.4)
square(VIA[5], cap_x + 24.45, cap_y - 2.69, 0.21)
square(METAL[5], cap_x + 24.45, cap_y - 2.69, 0.5)
drop(cap_x + 24.45, cap_y - 2.69, 5, vcas_trunk)
box(METAL[5], cap_x + 25.82, cap_y + 12.0, CENTRE - 27.5, cap_y + 13.0)
via(CENTRE - 28.0, cap_y + 12.5, 3, 5)
vwire(3, CENTRE - 28.0, cap_y + 12.5, vss_high)
via(CENTRE - 28.0, vss_high, 3, 4)

port("vdd", 2, CENTRE + 20.0, vdd_high)
via(CENTRE + 20.0, vdd_high, 2, 4)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/tia_core.gds")

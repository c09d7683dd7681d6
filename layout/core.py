# ----------------------------------------------------------------------------
# layout/core.py   DA2-DA3 core drawn by hand
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
import schematic  # noqa: E402
from draw import snap  # noqa: E402

SCHEMATIC = os.path.join(draw.ROOT, "cells", "core.sp")
OUTPUT = globals().get("output") or os.path.join(draw.ROOT, "build", "layout", "core.gds")
WIRE = 0.30
d = draw.Drawing("core")
drawn = {}

# ============================================================================
# transistor units
# ============================================================================
# kind: PCell, finger width, length, fingers
KINDS = {
    "in2":    ("nmosHV", 10.0, 0.50, 2),
    "in3":    ("nmosHV", 10.0, 0.45, 8),
    "tail2":  ("nmosHV", 16.0, 1.00, 8),
    "cas3":   ("nmosHV", 20.0, 0.50, 32),
    "tail3":  ("nmosHV", 20.0, 1.00, 16),
    "cal":    ("nmosHV", 10.0, 0.50, 1),
    "bias":   ("nmosHV", 2.0,  2.00, 1),
    "sense":  ("nmosHV", 1.5,  5.00, 1),
    "cas":    ("nmosHV", 10.0, 2.00, 1),
    "mirror": ("pmosHV", 4.0,  4.00, 1),
}


class Unit:
    """A placed transistor unit: the PCell, gate contacts beyond the active's top,
    sources joined on Metal1 below it, drains on a Metal2 bar across its foot.
    Orientation R0, MX (mirrored in x), MY (gate below) or R180; pads s, d, g are
    Metal2 landings at the local x given."""

    def __init__(self, kind, x, y, orient, s_at, d_at, g_at, device=None):
        pcell, finger, length, fingers = KINDS[kind]
        cell = d.pcell(pcell, w=draw.um(finger * fingers), l=draw.um(length), ng=str(fingers))
        strips = d.shapes_of(cell, "m1")
        polys = d.shapes_of(cell, "poly")
        width = max(box[2] for box in d.shapes_of(cell, "activ"))
        high = finger
        mx, my = orient in ("MX", "R180"), orient in ("MY", "R180")
        self.fx = (lambda u: snap(x + width - u)) if mx else (lambda u: snap(x + u))
        self.fy = (lambda v: snap(y + high - v)) if my else (lambda v: snap(y + v))
        d.place(cell, x + (width if mx else 0), y + (high if my else 0), 2 if mx else 0, mx != my)
        self.box = (x, y, x + width, y + high)
        box = lambda layer, x1, y1, x2, y2: d.box(layer, self.fx(x1), self.fy(y1), self.fx(x2), self.fy(y2))
        pad = lambda u, v, layers: [box(layer, u - 0.2, v - 0.2, u + 0.2, v + 0.2) for layer in layers] + \
            [box("via1", u - 0.095, v - 0.095, u + 0.095, v + 0.095)]
        # gate: fingers run on beyond the active into a contacted bar
        left, right = polys[0][0], polys[-1][2]
        for poly in polys:
            box("poly", poly[0], high, poly[2], high + 0.6)
        box("poly", left, high + 0.3, right, high + 0.6)
        box("m1", left, high + 0.25, right, high + 0.65)
        count = int((right - left + 0.06) / 0.36)
        start = (left + right) / 2 - (count * 0.36 - 0.2) / 2
        for index in range(count):
            box("cont", start + index * 0.36, high + 0.37, start + index * 0.36 + 0.16, high + 0.53)
        pad(g_at, high + 0.45, ("m1", "m2"))
        # sources
        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            box("m1", strip[0], -0.6, strip[2], 0)
        box("m1", min(sources[0][0], s_at - 0.2), -0.65, max(sources[-1][2], s_at + 0.2), -0.25)
        pad(s_at, -0.45, ("m1", "m2"))
        # drains
        foot = min(0.5, high / 2)
        centres = [(strip[0] + strip[2]) / 2 for strip in drains]
        for centre in centres:
            pad(centre, foot, ("m1",))
        box("m2", min(centres + [d_at]) - 0.2, foot - 0.2, max(centres + [d_at]) + 0.2, foot + 0.2)
        self.s = (self.fx(s_at), self.fy(-0.45))
        self.d = (self.fx(d_at), self.fy(foot))
        self.g = (self.fx(g_at), self.fy(high + 0.45))
        if device is None:
            # dummy: every terminal on one Metal1 plate, tied to the substrate beside it
            box("m1", min(0, s_at - 0.2), -0.6, width, high + 0.6)
        else:
            model = "sg13_hv_pmos" if pcell == "pmosHV" else "sg13_hv_nmos"
            total = drawn.setdefault(device, [model, 0.0, length])
            total[1] = round(total[1] + finger * fingers, 3)


def tap(x1, y1, x2, y2):
    """A substrate tie: p+ Activ, contacts, Metal1."""
    d.box("activ", x1, y1, x2, y2)
    d.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    d.box("m1", x1, y1, x2, y2)
    d.contacts(x1, y1, x2, y2)


# ============================================================================
# wires
# ============================================================================
def wire(layer, points, width=WIRE):
    d.wire(layer, width, [(snap(x), snap(y)) for x, y in points])


def mirrored(points):
    return [(-x, y) for x, y in points]


def turned(points, centre):
    return [(2 * centre[0] - x, 2 * centre[1] - y) for x, y in points]


def pair(layer, points, low=None, high=None):
    """A wire on the P side and its mirror image on the N side; vias at both ends if asked."""
    for side in (points, mirrored(points)):
        wire(layer, side)
        if low is not None:
            for end in (side[0], side[-1]):
                d.via(snap(end[0]), snap(end[1]), low, high)


def stub(point, y, high=3):
    """Metal2 from a unit's pad to y, then vias up to level high."""
    wire("m2", [point, (point[0], y)])
    if high > 2:
        d.via(snap(point[0]), snap(y), 2, high)


# vertical lanes on the P side (x); the N side's are their mirror images
LANE = {
    "gate2": -12.6, "mid2": -15.49, "source2": -16.29, "supply2": -23.0, "r1": -24.2, "d2": -26.9,
    "island2": -28.6, "source3": -3.4, "mid3": -4.2, "supply3": -18.0, "gate3": -25.9, "out": -26.9,
    "control3": -28.3, "cascode": -32.5, "ib3": -61.0, "vdda": -61.8, "vcm": -62.6, "ring": -64.0,
    "label": -64.5, "edge": -64.7,
}

# ============================================================================
# placement table: quads, rows of units
# ============================================================================
# input pairs: two-dimensional common centroid, ABBA over BAAB, dummies at the ends
# name: kind, A, B, column pitch, row gap, centre y, local pads (s, d, g) of a top unit
QUADS = {
    "da2": ("in2", "xda2.xinp", "xda2.xinn", 3.6, 4.4, 151.0, (-0.45, 0.55, 1.03)),
    "da3": ("in3", "xda3.xinp", "xda3.xinn", 8.2, 4.4, 239.0, (1.00, 2.20, 3.47)),
}
ROWS = ("DABBAD", "DBAABD")

# other units, P side only; the N side is their mirror image (MX)
# name: kind, device (P), device (N), x, y, orientation, local pads (s, d, g)
UNITS = {
    "tail2":   ("tail2", "xda2.xtailp", "xda2.xtailn", -27.00, 143.0, "R0", (0.50, 10.71, 5.67)),
    "cas3":    ("cas3", "xda3.xcasp", "xda3.xcasn", -59.50, 229.0, "R0", (0.50, 27.00, 14.23)),
    "tail3":   ("tail3", "xda3.xtailp", "xda3.xtailn", -59.50, 205.7, "MY", (3.00, 0.50, 11.19)),
}
# common-mode loops: NMOS row at y, PMOS row above; sensing devices outermost
CMFB = {"da2": 179.5, "da3": 282.5}
CMFB_UNITS = (   # name: kind, device (P side), device (N side), x, local pads, row
    ("sense", "sense", "xsensen", "xsensep", -21.50, (0.15, 5.53, 2.84), 0),
    ("ref",   "sense", "xrefp",   "xrefn",   -14.30, (0.15, 5.53, 2.84), 0),
    ("cas",   "cas",   "xcass",   "xcasr",   -7.30,  (0.15, 2.53, 1.34), 0),
    ("mirr",  "mirror", "xmirra", "xmirrb",  -6.50,  (0.15, 1.73, 2.34), 1),
)
CAL = (-0.59, 204.5)          # calibration switch, one finger on the axis

units = {}
for name, (kind, a, b, pitch, gap, yc, pads) in QUADS.items():
    _, finger, _, _ = KINDS[kind]
    width = max(box[2] for box in d.shapes_of(d.pcell(KINDS[kind][0], w=draw.um(finger * KINDS[kind][3]),
                                                     l=draw.um(KINDS[kind][2]), ng=str(KINDS[kind][3])), "activ"))
    for row, letters in enumerate(ROWS):
        for column, letter in enumerate(letters):
            x = snap((column - 2.5) * pitch - width / 2)
            y = yc + gap / 2 if row == 0 else yc - gap / 2 - finger
            device = {"A": a, "B": b}.get(letter)
            units[(name, row, column)] = Unit(kind, x, y, "R0" if row == 0 else "R180", *pads, device=device)
    # dummies tied to taps at both ends, thick oxide over the whole centroid
    reach = snap(3 * pitch + 0.3)
    for side in (-1, 1):
        tap(min(side * reach, side * (reach + 0.6)), yc - gap / 2 - finger, max(side * reach, side * (reach + 0.6)),
            yc + gap / 2 + finger)
        for row in (0, 1):
            unit = units[(name, row, 0 if side < 0 else 5)]
            edge = unit.box[0] if side < 0 else unit.box[2]
            d.box("m1", edge, unit.box[1] + 1.0, side * (reach + 0.3), unit.box[3] - 1.0)
    d.box("thickox", -reach - 0.9, yc - gap / 2 - finger - 0.6, reach + 0.9, yc + gap / 2 + finger + 0.6)
    # and a tie along the row gap from end tap to end tap, clear of the sources' bars: the
    # middle units of DA3's centroid, 49 um wide, lie over 20 um (LU.b) from the end taps
    tap(-reach, yc - 0.2, reach, yc + 0.2)

for name, (kind, p, n, x, y, orient, pads) in UNITS.items():
    units[name + "p"] = Unit(kind, x, y, orient, *pads, device=p)
    width = units[name + "p"].box[2] - x
    other = {"R0": "MX", "MY": "R180"}[orient]
    units[name + "n"] = Unit(kind, -x - width, y, other, *pads, device=n)

for stage, y in CMFB.items():
    for name, kind, p, n, x, pads, row in CMFB_UNITS:
        at = y if row == 0 else y + 14.2
        orient = ("R0", "MX") if row == 0 else ("MY", "R180")
        units[f"{stage}.{name}p"] = Unit(kind, x, at, orient[0], *pads, device=f"x{stage}.xcm.{p}")
        width = units[f"{stage}.{name}p"].box[2] - x
        units[f"{stage}.{name}n"] = Unit(kind, -x - width, at, orient[1], *pads, device=f"x{stage}.xcm.{n}")
    units[f"{stage}.bias"] = Unit("bias", -1.34, y, "R0", 0.15, 2.53, 1.34, device=f"x{stage}.xcm.xbias")
    # n-well of the mirror pair, tied to VDDA above it
    d.box("nwell", -7.9, y + 12.9, 7.9, y + 21.8)
    d.box("activ", -6.5, y + 20.2, 6.5, y + 20.9)
    d.box("m1", -6.5, y + 20.2, 6.5, y + 20.9)
    d.contacts(-6.5, y + 20.2, 6.5, y + 20.9)
    d.box("thickox", -22.2, y - 0.6, 22.2, y + 10.7)
    tap(-21.5, y - 3.0, 21.5, y - 2.6)

units["cal"] = Unit("cal", CAL[0], CAL[1], "R0", 0.15, 1.03, 0.59, device="xda3.xcal")

# substrate ties within latch-up reach of the calibration switch and DA3's tails
for side in (-1, 1):
    tap(min(side * 2.2, side * 2.8), 205.0, max(side * 2.2, side * 2.8), 214.0)
    tap(min(side * 59.5, side * 37.1), 203.6, max(side * 59.5, side * 37.1), 204.4)
    tap(min(side * 59.5, side * 37.1), 226.9, max(side * 59.5, side * 37.1), 227.7)

# ============================================================================
# resistors: rows of horizontal bars across the axis
# ============================================================================
def stack(y0, width, length, rows, devices, ends, dummy):
    """Rows of rppd bars centred on the axis, 1.5 um apart, bottom up.

    rows: a letter a row, D for a dummy, A and B for devices (A, B); ends: for A,
    ((x, level), (x, level)) of its left and right end, where Metal1 from the head
    ends in vias up to level; B's ends are A's mirrored; a dummy's ends go to
    Metal2 at -dummy and dummy. Returns the rows' middle heights.
    """
    cell = d.pcell("rppd", w=draw.um(width), l=draw.um(length), b="0")
    half = length / 2
    heights = []
    for index, letter in enumerate(rows):
        y = snap(y0 + 1.5 * index)
        middle = snap(y + width / 2)
        heights.append(middle)
        d.place(cell, -half, y + width, 3)
        if letter == "D":
            left, right = (-dummy, 2), (dummy, 2)
        else:
            device = devices[letter]
            total = drawn.setdefault(device, ["rppd", 0.0, length])
            total[1] = round(total[1] + width, 3)
            left, right = ends if letter == "A" else ((-ends[1][0], ends[1][1]), (-ends[0][0], ends[0][1]))
        for (x, level), head in ((left, -half - 0.28), (right, half + 0.28)):
            wire("m1", [(head, middle), (x, middle)])
            d.via(snap(x), middle, 1, level)
    return heights


# ============================================================================
# capacitors: MIM units
# ============================================================================
def mim(x, y, side, device):
    """A MIM unit whose dielectric's lower left corner is (x, y)."""
    d.place(d.pcell("cmim", w=draw.um(side), l=draw.um(side)), x, y)
    total = drawn.setdefault(device, ["cap_cmim", 0.0, 0.0])
    total[1] = round(total[1] + side * side, 3)


def top_via(x, y, low=2):
    """TopMetal1 down to level low at one point: TopVia1 on a Metal5 island, then vias."""
    d.square("topvia1", x, y, 0.42)
    d.square("m5", x, y, 1.2)
    d.square("tm1", x, y, 2.0)
    d.via(x, y, low, 5)


def array(x0, y0, side, pitch, columns, rows, device):
    """Units in a grid; top plates joined on TopMetal1, bottom plates on Metal5."""
    for column in range(columns):
        for row in range(rows):
            mim(x0 + column * pitch, y0 + row * pitch, side, device)
    middle = side / 2
    for column in range(columns):
        x = x0 + column * pitch + middle
        wire("tm1", [(x, y0 + middle), (x, y0 + (rows - 1) * pitch + middle)], 2.0)
        wire("m5", [(x, y0 + middle), (x, y0 + (rows - 1) * pitch + middle)], 2.0)
    for row in range(rows):
        y = y0 + row * pitch + middle
        wire("tm1", [(x0 + middle, y), (x0 + (columns - 1) * pitch + middle, y)], 2.0)
        wire("m5", [(x0 + middle, y), (x0 + (columns - 1) * pitch + middle, y)], 2.0)


# pole-zero capacitor C2, 4 x 4 units; DA3's C3, 2 x 2; tail-gate capacitors beside
C2_SIDE, C2_PITCH, C2_Y = 26.87, 29.5, 2.6
array(-1.5 * C2_PITCH - C2_SIDE / 2, C2_Y, C2_SIDE, C2_PITCH, 4, 4, "xda2.xc2")
C3_SIDE, C3_PITCH, C3_Y = 23.69, 26.3, 307.6
array(-0.5 * C3_PITCH - C3_SIDE / 2, C3_Y, C3_SIDE, C3_PITCH, 2, 2, "xda3.xc3")
CCOMP = {"xda2.xccomp": (27.5, 30.2, 130.6, 3.0), "xda3.xccomp": (20.0, 30.2, 307.6, 3.0)}
for device, (side, x, y, gap) in CCOMP.items():
    for sign in (-1, 1):
        left = x if sign > 0 else -x - side
        mim(left, y, side, device)
        mim(left, y + side + 1.2 + gap, side, device)
        wire("tm1", [(left + side / 2, y + side / 2), (left + side / 2, y + 1.5 * side + 1.2 + gap)], 2.0)
        wire("m5", [(left + side / 2, y + side / 2), (left + side / 2, y + 1.5 * side + 1.2 + gap)], 2.0)
# LVS merges MIM units of one orientation only, so every unit of C2 and C3 has its
# top plate on midp and its bottom plate, the one over the substrate, on midn.
# Metal1 plates on midp under each unit take part of that capacitance over and give
# midp as much; their sides balance the two nets in the extracted netlist.
BALANCE = {   # columns' x (inner, outer), first row's y, pitch, rows, plate side
    "xda2": (14.75, 44.25, C2_Y + C2_SIDE / 2, C2_PITCH, 4, 6.2),
    "xda3": (13.15, 13.15, C3_Y + C3_SIDE / 2, C3_PITCH, 2, 4.4),
}
for stage, (inner, outer, y0, pitch, count, side) in BALANCE.items():
    xs = sorted({-outer, -inner, inner, outer})
    for row in range(count):
        y = y0 + row * pitch
        wire("m1", [(xs[0], y), (xs[-1], y)], 0.5)
        for x in xs:
            d.square("m1", x, y, side)
    for x in (-inner, inner):
        wire("m1", [(x, y0), (x, y0 + (count - 1) * pitch)], 0.5)
d.via(15.49, 119.8, 1, 2)
wire("m1", [(15.49, 119.8), (14.75, 119.8), (14.75, 104.535)], 0.5)
d.via(4.2, 305.0, 1, 4)
wire("m1", [(4.2, 305.0), (13.15, 305.0), (13.15, 319.445)], 0.5)
# small floating capacitors over the calibration switch and above C3
mim(-2.37, 207.13, 4.74, "xcx")
mim(-2.475, 360.5, 4.95, "xda3.xcload")


# ============================================================================
# input pairs: A's wiring, and B's as its half-turn about the centroid's middle
# ============================================================================
# ABBA over BAAB maps A onto B by a half-turn, never by the mirror about the axis;
# A's tracks leave the centroid on the P side, B's on the N side.
# name: A's source and drain track ends on the left, joiner x of the gate tracks
QUAD_WIRES = {"da2": (LANE["source2"], LANE["d2"], LANE["gate2"]),
              "da3": (LANE["cascode"], LANE["out"], LANE["gate3"])}
TRACK = {}
for name, (kind, a, b, pitch, gap, yc, pads) in QUADS.items():
    finger = KINDS[kind][1]
    top, bottom = yc + gap / 2 + finger, yc - gap / 2 - finger
    source, drain, joiner = QUAD_WIRES[name]
    tracks = {"s": yc + 0.35, "d": yc + 1.05, "top": top + 1.3, "bottom": bottom - 2.0}
    reach = {key: [] for key in tracks}
    TRACK[name] = tracks
    for place, unit in units.items():
        if not isinstance(place, tuple) or place[0] != name or ROWS[place[1]][place[2]] != "A":
            continue
        gate = "top" if place[1] == 0 else "bottom"
        for pad, track in ((unit.s, "s"), (unit.d, "d"), (unit.g, gate)):
            reach[track].append(pad[0])
            y = tracks[track]
            stub(pad, y)
            stub(turned([pad], (0, yc))[0], 2 * yc - y)
    ends = {"s": source, "d": drain, "top": joiner, "bottom": joiner}
    for key, y in tracks.items():
        path = [(ends[key], y), (max(reach[key]), y)]
        wire("m3", path)
        wire("m3", turned(path, (0, yc)))
    path = [(joiner, tracks["bottom"]), (joiner, tracks["top"])]
    for points in (path, turned(path, (0, yc))):
        wire("m4", points)
        for x, y in points:
            d.via(snap(x), snap(y), 3, 4)


# ============================================================================
# resistor stacks: A's ends typed, B's mirrored
# ============================================================================
L = LANE
STACKS = (   # y, unit width, length, rows, A, B, A's left and right end (x, via level), dummies' x
    (123.0, 0.5, 28.11, "DABABD", "xda2.xr2p", "xda2.xr2n", ((L["source2"], 2), (-L["mid2"], 2)), 17.1),
    (132.0, 0.5, 45.87, "AA", "xda2.xr1", None, ((L["r1"], 3), (-L["r1"], 3)), None),
    (167.5, 0.5, 42.20, "DABABD", "xda2.xloadn", "xda2.xloadp", ((L["d2"], 4), (-L["supply2"], 2)), -L["supply2"]),
    (215.5, 0.5, 34.13, "DABABD", "xrxn", "xrxp", ((L["d2"], 4), (-L["gate3"], 4)), 20.0),
    (255.5, 0.5, 3.80, "DBAABABBAD", "xda3.xr3p", "xda3.xr3n", ((L["source3"], 4), (-L["mid3"], 4)), 5.0),
    (270.5, 0.5, 31.60, "DABABD", "xda3.xloadn", "xda3.xloadp", ((L["out"], 4), (-L["supply3"], 2)), -L["supply3"]),
)
rows = [stack(*spec[:4], {"A": spec[4], "B": spec[5]}, *spec[6:]) for spec in STACKS]
for index in (0, 3, 4):                                                    # dummies on VSS
    x, y = STACKS[index][7], rows[index][0]
    pair("m2", [(-x, y), (-x, rows[index][-1])])
    pair("m3", [(-x, y), (L["ring"], y)], 2, 3)
    d.via(L["ring"], y, 1, 2), d.via(-L["ring"], y, 1, 2)
for index, supply in ((2, "supply2"), (5, "supply3")):                     # or on VDDA beside the loads
    y = rows[index][0]
    pair("m2", [(L[supply], y), (L[supply], rows[index][-1])], 2, 3)
    wire("m3", [(L["vdda"], y), (-L[supply], y)])
    d.via(L["vdda"], y, 3, 4)
wire("m3", [(L["edge"], rows[2][0]), (L["vdda"], rows[2][0])])
d.label(3, L["label"], rows[2][0], "VDDA", 0.28)
far = lambda name, key: 2 * QUADS[name][5] - TRACK[name][key]             # B's track

# ============================================================================
# DA2
# ============================================================================
t, c2, q2 = units["tail2p"], CMFB["da2"], TRACK["da2"]
pair("m2", [(L["source2"], rows[0][1]), (L["source2"], q2["s"])])           # sources: R2, tail, pair
d.via(L["source2"], q2["s"], 2, 3), d.via(-L["source2"], far("da2", "s"), 2, 3)
pair("m3", [(L["r1"], rows[1][0]), (L["r1"], rows[1][1])])                   # and R1
pair("m3", [(L["r1"], rows[1][0]), (L["source2"], rows[1][0])], 2, 3)
wire("m2", [(L["mid2"], rows[0][4]), (L["mid2"], 121.0)])                     # mid nodes to C2
wire("m2", [(-L["mid2"], rows[0][3]), (-L["mid2"], 119.8)])
d.via(L["mid2"], 121.0, 2, 5)
wire("m5", [(L["mid2"], 118.0), (L["mid2"], 121.3)], 1.0)
top_via(-L["mid2"], 121.0)
wire("tm1", [(-L["mid2"], 112.0), (-L["mid2"], 121.0)], 2.0)
pair("m2", [t.s, (t.s[0], 141.8)])                                         # tails' sources, dummies
pair("m3", [(-QUADS["da2"][3] * 3 - 0.6, 141.8), (L["ring"], 141.8)])
for x in (t.s[0], -11.4, L["ring"]):
    d.via(x, 141.8, 1 if x != t.s[0] else 2, 3), d.via(-x, 141.8, 1 if x != t.s[0] else 2, 3)
pair("m2", [t.g, (t.g[0], 160.2)], 2, 3)                                  # tails' gates, capacitors
wire("m3", [(L["island2"], 160.2), (-L["island2"], 160.2)])
for sign in (-1, 1):
    top_via(-sign * L["island2"], 160.2, 3)
    wire("tm1", [(-sign * L["island2"], 160.2), (sign * 43.95, 160.2)], 1.8)
wire("m4", [(3.0, 160.2), (3.0, c2 + 17.7)])
d.via(3.0, 160.2, 3, 4), d.via(3.0, c2 + 17.7, 2, 4)
wire("m3", [(L["gate2"], q2["bottom"]), (L["edge"], q2["bottom"])])         # inputs
wire("m3", [(-L["gate2"], q2["bottom"]), (-L["edge"], q2["bottom"])])
wire("m4", [(-L["gate2"], q2["bottom"]), (-L["gate2"], far("da2", "top"))])
d.via(-L["gate2"], q2["bottom"], 3, 4)
d.label(3, L["label"], q2["bottom"], "INP", 0.28)
d.label(3, -L["label"], q2["bottom"], "INN", 0.28)
wire("m4", [(L["d2"], q2["d"]), (L["d2"], rows[3][3])])                      # drains
wire("m4", [(-L["d2"], far("da2", "d")), (-L["d2"], rows[3][4])])
d.via(L["d2"], q2["d"], 3, 4), d.via(-L["d2"], far("da2", "d"), 3, 4)
for y in (144.35, 176.05):                                                 # tail-gate capacitors' plates
    pair("m5", [(-57.3, y), (L["ring"], y)], 1, 5)


# ============================================================================
# common-mode loops
# ============================================================================
def cmfb(stage, y, outputs, supply):
    u = lambda name: units[f"{stage}.{name}"]
    for name, track in (("sensep", 1.2), ("refp", 1.2), ("bias", 1.2), ("sensen", 1.2), ("refn", 1.2),
                        ("casp", 1.9)):
        stub(u(name).s, y - track)
    wire("m3", [(L["ring"], y - 1.2), (-u("sensep").s[0], y - 1.2)])         # sources
    d.via(L["ring"], y - 1.2, 1, 3)
    for pad in (u("sensep").d, u("sensen").d):                              # sense
        stub(pad, y - 1.9)
    wire("m3", [(u("sensep").d[0], y - 1.9), (u("sensen").d[0], y - 1.9)])
    for pad in (u("refp").d, u("refn").d, u("casn").s):                    # reference
        stub(pad, y - 2.6)
    wire("m3", [(u("refp").d[0], y - 2.6), (u("refn").d[0], y - 2.6)])
    for pad in (u("casp").g, u("casn").g, u("bias").g, u("bias").d):        # bias input
        stub(pad, y + 11.4)
    wire("m3", [(L["edge"], y + 11.4), (u("casn").g[0], y + 11.4)])
    d.label(3, L["label"], y + 11.4, supply, 0.28)
    for pad in (u("refp").g, u("refn").g):                                  # common-mode reference
        stub(pad, y + 12.1)
    wire("m3", [(L["edge"], y + 12.1), (u("refn").g[0], y + 12.1)])
    d.via(L["vcm"], y + 12.1, 3, 4)
    for pad in (u("mirrp").g, u("mirrn").g):                                # mirror gates
        stub(pad, y + 12.9)
    wire("m3", [(u("casp").d[0], y + 12.9), (u("mirrn").g[0], y + 12.9)])
    d.via(u("casp").d[0], y + 12.9, 2, 3)
    pair("m2", [u("casp").d, (u("casp").d[0], u("mirrp").d[1])])            # mirror, control
    pair("m2", [u("mirrp").s, (u("mirrp").s[0], y + 20.55)])                # supply and well tie
    for sign in (-1, 1):
        d.via(sign * u("mirrp").s[0], y + 20.55, 1, 3)
    wire("m3", [(L["vdda"], y + 20.55), (-u("mirrp").s[0], y + 20.55)])
    d.via(L["vdda"], y + 20.55, 3, 4)
    gate = u("sensep").g                                                    # outputs sensed
    pair("m3", [gate, (outputs, gate[1])])
    for sign in (-1, 1):
        d.via(sign * gate[0], gate[1], 2, 3), d.via(sign * outputs, gate[1], 3, 4)


cmfb("da2", c2, L["d2"], "IB2")
cmfb("da3", CMFB["da3"], L["out"], "IB3")
d.label(3, L["label"], c2 + 12.1, "VCM", 0.28)
wire("m4", [(L["vcm"], c2 + 12.1), (L["vcm"], CMFB["da3"] + 12.1)])          # VCM and VDDA lanes
wire("m4", [(L["vdda"], rows[2][0]), (L["vdda"], CMFB["da3"] + 20.55)])

# ============================================================================
# RC section, calibration switch, DA3
# ============================================================================
cal, q3 = units["cal"], TRACK["da3"]
wire("m4", [(L["gate3"], cal.s[1]), (L["gate3"], q3["bottom"])])            # d3inp, d3inn
wire("m4", [(-L["gate3"], cal.d[1]), (-L["gate3"], far("da3", "top"))])
wire("m3", [cal.s, (L["gate3"], cal.s[1])])
wire("m3", [cal.d, (-L["gate3"], cal.d[1])])
d.via(cal.s[0], cal.s[1], 2, 3), d.via(cal.d[0], cal.d[1], 2, 3)
d.via(L["gate3"], cal.s[1], 3, 4), d.via(-L["gate3"], cal.d[1], 3, 4)
stub(cal.g, cal.g[1])
wire("m3", [cal.g, (L["edge"], cal.g[1])])
d.label(3, L["label"], cal.g[1], "CAL", 0.28)
wire("tm1", [(0, 209.5), (-5.0, 209.5), (-5.0, cal.s[1])], 2.0)            # cx over the switch
top_via(-5.0, cal.s[1], 3)
wire("m5", [(2.0, 209.5), (5.0, 209.5), (5.0, cal.d[1])], 1.0)
d.via(5.0, cal.d[1], 3, 5)
d.box("m1", -12.25, 201.0, -8.75, 204.5)                                  # cx's bottom plate, balanced
d.via(-10.5, cal.s[1], 1, 3)

t3, k3 = units["tail3p"], units["cas3p"]
pair("m2", [t3.g, (t3.g[0], 203.0)], 2, 3)                                # tails' gates, capacitors
wire("m3", [(t3.g[0], 203.0), (-t3.g[0], 203.0)])
pair("m4", [(L["control3"], 203.0), (L["control3"], 329.7)])
d.via(L["control3"], 203.0, 3, 4), d.via(-L["control3"], 203.0, 3, 4)
for sign in (-1, 1):
    top_via(sign * L["control3"], 329.7, 4)
    wire("tm1", [(sign * L["control3"], 329.7), (sign * -40.2, 329.7)], 1.8)
wire("m3", [(units["da3.casn"].d[0], 286.0), (-L["control3"], 286.0)])      # from the loop
d.via(units["da3.casn"].d[0], 286.0, 2, 3), d.via(-L["control3"], 286.0, 3, 4)
for y in (317.6, 341.8):
    pair("m5", [(-49.8, y), (L["ring"], y)], 1, 5)
pair("m2", [k3.s, (k3.s[0], t3.d[1])])                                    # cascodes on tails
pair("m2", [t3.s, (t3.s[0], 227.3)])                                      # tails' sources, dummies
pair("m3", [(-QUADS["da3"][3] * 3 - 0.6, 227.3), (L["ring"], 227.3)])
for x in (-25.2, t3.s[0], L["ring"]):
    d.via(x, 227.3, 1, 3), d.via(-x, 227.3, 1, 3)
wire("m2", [k3.d, (k3.d[0], q3["s"])])                                    # cascodes' drains
wire("m2", [(-k3.d[0], k3.d[1]), (-k3.d[0], far("da3", "s"))])
d.via(k3.d[0], q3["s"], 2, 3), d.via(-k3.d[0], far("da3", "s"), 2, 3)
pair("m2", [k3.g, (k3.g[0], 254.0)], 2, 3)                                # cascodes' gates
wire("m3", [(L["ib3"], 254.0), (-k3.g[0], 254.0)])
wire("m4", [(L["ib3"], 254.0), (L["ib3"], CMFB["da3"] + 11.4)])
d.via(L["ib3"], 254.0, 3, 4), d.via(L["ib3"], CMFB["da3"] + 11.4, 3, 4)
wire("m4", [(L["source3"], q3["s"]), (L["source3"], rows[4][8])])          # sources to R3
wire("m4", [(-L["source3"], far("da3", "s")), (-L["source3"], rows[4][7])])
d.via(L["source3"], q3["s"], 3, 4), d.via(-L["source3"], far("da3", "s"), 3, 4)
wire("m4", [(L["mid3"], rows[4][1]), (L["mid3"], 306.0)])                  # mid nodes to C3
wire("m4", [(-L["mid3"], rows[4][2]), (-L["mid3"], 305.0)])
wire("m5", [(L["mid3"], 307.5), (L["mid3"], 305.6)], 1.0)
d.via(L["mid3"], 306.0, 4, 5)
wire("tm1", [(-L["mid3"], 312.0), (-L["mid3"], 305.0)], 2.0)
top_via(-L["mid3"], 305.0, 4)
wire("m4", [(L["out"], q3["d"]), (L["out"], 362.97)])                       # outputs, output capacitor
wire("m4", [(-L["out"], far("da3", "d")), (-L["out"], 362.97)])
d.via(L["out"], q3["d"], 3, 4), d.via(-L["out"], far("da3", "d"), 3, 4)
wire("m5", [(-2.0, 362.97), (-6.0, 362.97)], 1.0)
d.via(-6.0, 362.97, 3, 5)
wire("tm1", [(0, 362.97), (6.0, 362.97)], 2.0)
top_via(6.0, 362.97, 3)
pair("m3", [(-6.0, 362.97), (L["out"], 362.97)], 3, 4)
d.label(3, L["out"], 362.97, "OUTN", 0.28)
d.label(3, -L["out"], 362.97, "OUTP", 0.28)

# ============================================================================
# substrate ring, check, output
# ============================================================================
d.ring(-63.5, 0.0, 63.5, 367.5)
d.label(1, -64.0, 60.0, "VSS")
try:
    count = draw.check_devices(SCHEMATIC, "core", {name: tuple(value) for name, value in drawn.items()})
except (draw.LayoutError, schematic.SchematicError) as error:
    print(f"layout/core.py: {error}", file=sys.stderr)
    sys.exit(1)
width, height = d.write(OUTPUT)
print(f"core: {count} devices, {width:.1f} x {height:.1f} um")

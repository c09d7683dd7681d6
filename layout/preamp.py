# ----------------------------------------------------------------------------
# layout/preamp.py   preamplifier cell, drawn for the preamp and its dummy
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import snap  # noqa: E402

OUTPUT = globals().get("output") or os.path.join(draw.ROOT, "build", "layout", "preamp.gds")
SCHEMATIC = os.path.join(draw.ROOT, "cells", "preamp.sp")
TOP = "preamp"

D = draw.Drawing(TOP)
P = {}          # "device.terminal" -> (x1, y1, x2, y2) of a band, gate strap, head or plate
DRAWN = {}      # instance -> (model, total w or MIM area, l), for the check

# ============================================================================
# placement
# ============================================================================
# Frame: the input device's active starts at (0, 0). Inner edge of the guard ring:
RING = (-43.0, -9.0, 128.0, 239.0)

# Transistors: instance, kind, w, l, ng, x, y of the active's lower left, gate
# bar (top, bottom or both ends), terminal in the upper band.
# Input device: ten units of two halves in one row, the second halves in the
# reverse order of the first, so that every unit is centred on the row. Its
# fingers are 60 um tall, so ties along its edges alone leave its middle over
# 20 um (LU.b) from a tie: substrate ties stand in the row, at its left end and
# in two wider gaps placed alike about its centre, so that with the tie beside
# the cascode no part of the row lies more than 17.1 um from a tie.
PITCH_INPUT = 4.12
ORDER = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 10, 9, 8, 7, 6, 5, 4, 3, 2, 1]
TIE_GAPS = (7, 13)              # units left of each tie in the row
TIE_GAP = 1.0                   # added to the 0.5 um gap there: a 0.5 um tie, 0.5 um each side
INPUT_X = [i * PITCH_INPUT + TIE_GAP * sum(i >= after for after in TIE_GAPS) for i in range(len(ORDER))]
TIE_X = [INPUT_X[after] - (0.5 + TIE_GAP) / 2 for after in TIE_GAPS]   # centres of the ties in the gaps
MOS = [(f"xinput{unit}.{'ab'[i // 10]}", "n", 240, 0.45, 4, INPUT_X[i], 0.0, "both", "d")
       for i, unit in enumerate(ORDER)] + [
    # output stage right of the row: cascode on the drain plate's end
    ("xcascode",         "n", 120,  0.45, 3,  85.0,   20.0,  "top",    "d"),
    ("xboost",           "n", 16,   1,    2,  85.0,   8.0,   "top",    "d"),
    ("xfollower",        "n", 100,  0.45, 4,  93.0,   24.0,  "top",    "d"),
    ("xfollower_sink",   "n", 52,   2,    4,  99.0,   24.0,  "top",    "d"),
    ("xfollower_diode",  "n", 4,    2,    1,  111.0,  31.0,  "top",    "d"),
    ("xclamp",           "n", 320,  0.5,  8,  -28.0,  20.0,  "top",    "d"),   # beside IN's port
    # PMOS row over the input in one well on VDDA, drains down, sources up to
    # their resistors, the pgate strap along its lower edge
    ("xbleed",           "p", 560,  1,    16, 1.0,    70.0,  "bottom", "s"),
    ("xload",            "p", 240,  1,    8,  26.0,   70.0,  "bottom", "s"),
    ("xload_cascode",    "p", 76,   0.4,  4,  40.0,   70.0,  "top",    "d"),
    ("xpcascode_diode",  "p", 2.5,  0.4,  1,  44.5,   86.5,  "top",    "d"),
    ("xboost_load",      "p", 32,   1,    2,  48.5,   70.0,  "bottom", "s"),
    ("xlimit_source",    "p", 16,   1,    2,  54.0,   70.0,  "bottom", "s"),
    ("xpgate_diode",     "p", 64,   1,    8,  59.5,   70.0,  "top",    "d"),
    # bias sinks, beside the PMOS references they feed
    ("xpgate_sink",      "n", 32,   2,    4,  74.5,   72.0,  "top",    "d"),
    ("xbias_diode",      "n", 4,    2,    1,  86.5,   72.0,  "top",    "d"),
    ("xpcascode_sink",   "n", 4,    2,    1,  90.5,   72.0,  "top",    "d"),
    # limiter, its PMOS in a well of its own on OUT
    ("xlimit",           "p", 40,   0.5,  4,  98.7,   72.0,  "bottom", "s"),
    ("xlimit_input",     "n", 12,   0.45, 2,  112.0,  72.0,  "top",    "d"),
    ("xlimit_follower",  "n", 2,    0.45, 1,  112.0,  80.0,  "top",    "d"),
]

# Resistors: instance, w, l, b, x, y of the body's lower left, bars upright.
RES = [
    ("xfeedback_resistor",   0.5, 70.21,  9, -10.0,  0.0),       # beside the input, heads at IN's bar
    ("xclamp_delay",         1,   38.985, 4, -17.5,  0.0),
    ("xlimit_drain",         4,   15,     0, 105.5,  73.0),
    # under the capacitors, each above its transistor's sources
    ("xbleed_degeneration",  6,   9.72,   0, 9.0,    111.0),
    ("xload_degeneration",   2,   7.5,    0, 30.0,   111.0),
    ("xpcascode_resistor",   1,   53.305, 4, 44.2,   111.0),
    ("xboost_degeneration",  1,   28.9,   0, 51.0,   111.0),
    ("xlimit_degeneration",  1,   58,     0, 55.0,   111.0),
    ("xpgate_degeneration",  4,   58,     0, 59.0,   111.0),
    ("xpgate_filter",        1,   50,     0, 66.0,   111.0),
]

# Capacitors: instance, side, lower left of each square unit (at most 5625 um2).
CAP = [
    ("xfeedback_capacitor",  16.87, [(-38.0, -1.0)]),             # on the FEEDBACK line
    ("xclamp_hold",          37.0,  [(-40.0, 65.0)]),
    ("xboost_compensation",  21.6,  [(93.0, -3.0)]),
    ("xpcascode_decoupling", 26.0,  [(74.0, 84.0)]),
    ("xlimit_decoupling",    20.0,  [(104.0, 90.0)]),
    ("xpgate_hold",          57.5,  [(-40.0, 112.0), (21.0, 112.0), (-40.0, 173.0), (21.0, 173.0)]),   # bottom plates on
    ("xpgate_decoupling",    39.26, [(82.5, 112.0), (82.5, 154.7), (82.5, 197.4)]),                      # VDDA stripes
]

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


# ============================================================================
# devices
# ============================================================================
def mos(name, kind, w, l, ng, x, y, gate, upper, reach=0.7):
    """A transistor, its gate bars with Metal2 over them, and Metal2 bands over
    the active: sources on the even strips, drains on the odd ones."""
    cell = D.pcell("pmosHV" if kind == "p" else "nmosHV", w=draw.um(w), l=draw.um(l), ng=str(ng))
    D.place(cell, x, y)
    strips = [x + (box[0] + box[2]) / 2 for box in D.shapes_of(cell, "m1")]
    polys = [(x + box[0], x + box[2]) for box in D.shapes_of(cell, "poly")]
    height = w / ng

    # gate: fingers carried out to a poly bar, contacts, Metal1 and Metal2 over it
    for side in (("top", "bottom") if gate == "both" else (gate,)):
        edge, sign = (y + height, 1) if side == "top" else (y, -1)
        for left, right in polys:
            D.box("poly", left, edge, right, edge + sign * reach)
        y1, y2 = sorted((edge + sign * 0.3, edge + sign * reach))
        bar = (polys[0][0], y1, polys[-1][1], y2)
        for layer in ("poly", "m1", "m2"):
            D.box(layer, *bar)
        D.contacts(*bar)
        count = int((bar[2] - bar[0] - 0.4) / 0.6) + 1
        for index in range(count):
            D.square("via1", snap((bar[0] + bar[2]) / 2 + (index - (count - 1) / 2) * 0.6), (y1 + y2) / 2, draw.VIA)
        P[f"{name}.g"] = bar

    # bands: upper and lower half, clear of the gate bars
    half, margin = height / 2, (0.3 if height >= 4 else 0.15)
    lower = {"d": "s", "s": "d"}[upper]
    spans = {upper: (y + half + margin, y + height - margin), lower: (y + margin, y + half - margin)}
    for terminal, (low, high) in spans.items():
        mine = strips[0::2] if terminal == "s" else strips[1::2]
        for centre in mine:
            D.box("m1", centre - 0.145, low, centre + 0.145, high)
            count = max(1, int((high - low - 0.2) / 0.5) + 1)
            for index in range(count):
                D.square("via1", centre, snap((low + high) / 2 + (index - (count - 1) / 2) * 0.5), draw.VIA)
        P[f"{name}.{terminal}"] = (mine[0] - 0.2, low, mine[-1] + 0.2, high)
        D.box("m2", *P[f"{name}.{terminal}"])
    unit = name.split(".")[0]
    model, total, _ = DRAWN.get(unit, (MODELS[kind], 0.0, l))
    DRAWN[unit] = (model, total + w, l)


def resistor(name, w, l, b, x, y):
    """An rppd bar or meander of the kit; heads a (lower, or left) and b on Metal1."""
    cell = D.pcell("rppd", w=draw.um(w), l=draw.um(l), b=str(b))
    D.place(cell, x, y)
    heads = sorted(D.shapes_of(cell, "m1"), key=lambda box: (round(box[1]), box[0]))
    for key, head in zip("ab", heads):
        P[f"{name}.{key}"] = (x + head[0], y + head[1], x + head[2], y + head[3])
    DRAWN[name] = ("rppd", w, l)


def capacitor(name, side, units):
    """Square MIM units in parallel: Metal5 bottom plates, TopMetal1 top plates."""
    cell = D.pcell("cmim", w=draw.um(side), l=draw.um(side))
    for index, (x, y) in enumerate(units):
        D.place(cell, x, y)
        P[f"{name}.{index}"] = (x, y, x + side, y + side)
    DRAWN[name] = ("cap_cmim", round(side * side * len(units), 3), side)


for entry in MOS:
    mos(*entry)
for entry in RES:
    resistor(*entry)
for entry in CAP:
    capacitor(*entry)


# ============================================================================
# wiring helpers
# ============================================================================
def cx(key):
    box = P[key]
    return snap((box[0] + box[2]) / 2)


def cy(key):
    box = P[key]
    return snap((box[1] + box[3]) / 2)


def wire(level, width, *points):
    D.wire(f"m{level}", width, [(snap(x), snap(y)) for x, y in points])


def stack(x, y, low, high):
    D.via(snap(x), snap(y), low, high)


def array(cut, x1, y1, x2, y2, pitch=1.0):
    """Vias of one level spread over a box, clear of its edges."""
    columns = max(1, int((x2 - x1 - 0.5) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 0.5) / pitch) + 1)
    for i in range(columns):
        for j in range(rows):
            D.square(cut, snap((x1 + x2) / 2 + (i - (columns - 1) / 2) * pitch),
                     snap((y1 + y2) / 2 + (j - (rows - 1) / 2) * pitch), draw.VIA)


def top_plate(x, y, x1, y1, x2, y2, low=2):
    """A MIM's top plate out to a Metal5 island at (x, y): TopMetal1 strap
    (x1, y1)-(x2, y2) over a TopVia1 at y, vias down to level low 1.2 um below."""
    D.box("tm1", x1, y1, x2, y2)
    D.box("m5", x - 0.4, y - 1.7, x + 0.4, y + 0.5)
    D.square("topvia1", x, y, 0.42)
    stack(x, y - 1.2, low, 5)


def tab(x1, y1, x2, y2, x, y, low=2):
    """A MIM's bottom plate out on a Metal5 tab to vias at (x, y)."""
    D.box("m5", x1, y1, x2, y2)
    stack(x, y, low, 5)


def tie(x1, y1, x2, y2, n=False):
    """A substrate (p+) or well (n+) tie with contacts and Metal1."""
    D.box("activ", x1, y1, x2, y2)
    if not n:
        D.box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    D.contacts(x1, y1, x2, y2)


def port(level, x, y, net):
    D.label(level, x, y, net)


# ============================================================================
# thick oxide, wells, ties
# ============================================================================
ROW_END = INPUT_X[-1] + PITCH_INPUT - 0.5                  # right edge of the input row's active
for box in ((-1.6, -1.2, ROW_END + 0.9, 61.2),             # input row and its ties
            (84.1, 7.1, 88.7, 61.7),                        # cascode, boost
            (92.1, 23.1, 114.6, 50.7),                      # follower, sink, diode
            (-28.9, 19.1, -19.8, 61.7),                     # clamp
            (0.1, 68.4, 71.7, 106.0),                       # PMOS row
            (73.6, 71.1, 94.1, 81.7),                       # bias sinks, beside the PMOS references they feed
            (97.8, 70.4, 103.4, 82.9),                      # limiter PMOS
            (111.1, 71.1, 114.9, 83.7)):                    # replica
    D.box("thickox", *box)
D.box("nwell", -0.5, 66.5, 72.3, 108.3)                     # PMOS row on VDDA
D.box("nwell", 97.3, 70.0, 104.1, 85.5)                     # limiter PMOS on OUT
tie(-1.0, -3.6, 91.0, -2.6)                                 # under the input row
tie(-1.0, 0.3, -0.5, 59.7)                                  # in the row, clear of its gate bars
for x in TIE_X:
    tie(x - 0.25, 0.3, x + 0.25, 59.7)
tie(-30.0, 20.0, -29.5, 60.0)                               # beside the clamp, whose source is IN
tie(89.2, 8.0, 90.0, 60.0)                                  # beside the cascode
tie(74.0, 69.5, 95.0, 70.5)                                 # bias sinks, beside the PMOS references they feed
tie(105.0, 69.5, 126.0, 70.5)                               # replica
tie(0.2, 67.0, 71.6, 67.8, n=True)                          # PMOS row's well, both edges
tie(0.2, 106.5, 71.6, 107.5, n=True)
tie(99.1, 83.3, 102.1, 84.3, n=True)                        # limiter's well
D.ring(*RING, width=1.2)
EAST, WEST = RING[2] + 1.8, RING[0] - 1.8                   # ports' ends, past the ring

# ============================================================================
# nets
# ============================================================================
ROW = (P["xinput1.a.g"][0], P["xinput1.b.g"][2])           # first and last gate of the row

# ---------------------------------------------------------------- IN
# gate bars along both edges of the row, joined at its left end
for y1, y2 in ((-0.7, -0.3), (60.3, 60.7)):
    for layer in ("poly", "m1"):
        D.box(layer, ROW[0], y1, ROW[1], y2)
D.box("m2", -4.0, -2.0, ROW[1], -0.3)
D.box("m2", -1.9, 60.3, ROW[1], 62.0)
D.box("m3", -1.9, 60.3, ROW[1], 62.0)
array("via2", ROW[0], 60.3, ROW[1], 62.0)
wire(3, 0.8, (-1.5, -1.15), (-1.5, 61.0))
stack(-1.5, -1.15, 2, 3)
stack(cx("xfeedback_resistor.b"), cy("xfeedback_resistor.b"), 1, 2)   # feedback resistor
wire(3, 0.8, (-1.5, 30.0), (WEST, 30.0))                    # out to the port
array("via2", -27.5, 29.6, -21.0, 30.4)                      # clamp source
tab(-33.5, 16.0, -32.5, 21.9, -33.0, 21.5, low=3)            # feedback capacitor's bottom plate
wire(3, 0.8, (-33.0, 21.5), (-33.0, 30.0))
port(3, WEST + 0.3, 30.0, "IN")

# ---------------------------------------------------------------- drain, VSS of the row
D.box("m3", -0.2, 30.3, ROW_END + 0.2, 59.7)                  # drains
D.box("m3", ROW_END - 0.4, 30.3, 87.3, 39.7)                  # on to the cascode's source
D.box("m3", -0.2, 0.3, ROW_END + 0.2, 29.7)                   # sources, and fingers down to the tie
for x in range(0, 82, 8):
    D.box("m3", x, -3.6, x + 2.0, 0.3)
D.box("m2", -1.0, -3.6, 91.0, -2.6)
array("via1", -0.5, -3.6, 90.5, -2.6, pitch=0.6)
for x in range(0, 82, 8):
    array("via2", x, -3.6, x + 2.0, -2.6)
for index in range(20):
    piece = f"xinput{ORDER[index]}.{'ab'[index // 10]}"
    array("via2", *P[f"{piece}.d"])
    array("via2", *P[f"{piece}.s"])
array("via2", P["xcascode.s"][0], 30.3, P["xcascode.s"][2], 39.7)
for x in (5.0, 12.0, 19.0):                                  # bleed
    wire(4, 0.8, (x, 31.0), (x, P["xbleed.d"][3] - 0.4))
    array("via3", x - 0.3, 30.5, x + 0.3, 59.5)
    array("via3", x - 0.3, P["xbleed.d"][1], x + 0.3, P["xbleed.d"][3])
    array("via2", x - 0.3, P["xbleed.d"][1], x + 0.3, P["xbleed.d"][3])
    D.box("m3", x - 0.4, P["xbleed.d"][1], x + 0.4, P["xbleed.d"][3])
wire(3, 0.5, (86.5, cy("xboost.g")), (86.5, 31.0))            # boost gate
stack(86.5, cy("xboost.g"), 2, 3)

# ---------------------------------------------------------------- FEEDBACK
wire(3, 0.6, (-33.0, -5.5), (94.0, -5.5))
for key in ("xfeedback_resistor.a", "xclamp_delay.a"):
    stack(cx(key), cy(key), 1, 3)
    wire(3, 0.5, (cx(key), cy(key)), (cx(key), -5.5))
top_plate(-33.0, -4.3, -33.85, -4.95, -32.15, 2.0, low=3)    # feedback capacitor
wire(3, 0.6, (94.0, 25.0), (94.0, -5.5))                    # follower source
stack(94.0, 25.0, 2, 3)
D.box("m2", P["xfollower.s"][2] - 0.1, 31.5, P["xfollower_sink.d"][0] + 0.1, 35.5)

# ---------------------------------------------------------------- ncascode
wire(3, 0.5, (cx("xboost.d"), 13.5), (90.5, 13.5))
stack(cx("xboost.d"), 13.5, 2, 3)
D.box("m2", P["xcascode.g"][2] - 0.2, 60.3, 90.7, 61.0)
wire(3, 0.5, (90.5, 9.6), (90.5, 62.5))
stack(90.5, 60.65, 2, 3)
wire(3, 0.5, (90.5, 9.6), (91.6, 9.6))
top_plate(91.6, 10.8, 90.75, 10.17, 94.0, 12.0, low=3)       # boost compensation
wire(4, 0.5, (90.5, 62.5), (cx("xboost_load.d"), 62.5), (cx("xboost_load.d"), cy("xboost_load.d")))
stack(90.5, 62.5, 3, 4)
stack(cx("xboost_load.d"), cy("xboost_load.d"), 2, 4)

# ---------------------------------------------------------------- OUT
wire(3, 0.5, (cx("xload_cascode.d"), cy("xload_cascode.d")), (cx("xload_cascode.d"), 64.0), (EAST, 64.0))
stack(cx("xload_cascode.d"), cy("xload_cascode.d"), 2, 3)
wire(3, 0.5, (86.8, 55.0), (86.8, 64.0))                    # cascode drain
stack(86.8, 55.0, 2, 3)
wire(3, 0.5, (94.8, cy("xfollower.g")), (94.8, 64.0))       # follower gate
stack(94.8, cy("xfollower.g"), 2, 3)
wire(3, 0.5, (101.6, 64.0), (101.6, 83.8))                  # limiter source and well
stack(101.6, 83.8, 1, 3)
D.box("m2", 101.4, P["xlimit.s"][3] - 0.2, 101.8, 83.8)
port(3, EAST - 0.3, 64.0, "OUT")

# ---------------------------------------------------------------- load_middle, pcascode
D.box("m2", P["xload.d"][2] - 0.1, 71.0, P["xload_cascode.s"][0] + 0.1, 78.5)
D.box("m2", P["xload_cascode.g"][2] - 0.1, 89.3, P["xpcascode_diode.d"][2], 90.0)
D.box("m2", P["xpcascode_diode.d"][0], P["xpcascode_diode.d"][1], P["xpcascode_diode.d"][2], 90.0)
wire(4, 0.5, (cx("xpcascode_diode.d"), 89.65), (cx("xpcascode_diode.d"), 91.5), (102.0, 91.5), (102.0, 95.8))
stack(cx("xpcascode_diode.d"), 89.65, 2, 4)
wire(4, 0.5, (cx("xpcascode_sink.d"), cy("xpcascode_sink.d")), (cx("xpcascode_sink.d"), 91.5))
stack(cx("xpcascode_sink.d"), cy("xpcascode_sink.d"), 2, 4)
top_plate(102.0, 97.0, 97.5, 96.35, 102.85, 98.4, low=4)     # pcascode decoupling

# ---------------------------------------------------------------- pgate, pgate_reference
D.box("m2", P["xbleed.g"][0], P["xbleed.g"][1], P["xlimit_source.g"][2], P["xbleed.g"][3])
wire(3, 0.5, (24.7, cy("xbleed.g")), (24.7, 155.0))
stack(24.7, cy("xbleed.g"), 2, 3)
wire(4, 0.5, (24.7, 155.0), (80.7, 155.0))
stack(24.7, 155.0, 3, 4)
wire(3, 0.5, (cx("xpgate_filter.b"), cy("xpgate_filter.b")), (cx("xpgate_filter.b"), 155.0))
stack(cx("xpgate_filter.b"), cy("xpgate_filter.b"), 1, 3)
stack(cx("xpgate_filter.b"), 155.0, 3, 4)
top_plate(80.7, 156.2, 79.85, 155.55, 84.5, 157.6, low=4)    # pgate decoupling, its three units
D.box("tm1", 82.5, 112.5, 84.5, 236.2)
D.box("m2", P["xpgate_diode.d"][0], P["xpgate_diode.d"][1], P["xpgate_diode.d"][0] + 0.4, P["xpgate_diode.g"][3])
D.box("m2", P["xpgate_diode.d"][2] - 0.2, 76.5, P["xpgate_sink.d"][0] + 0.2, 77.5)
wire(3, 0.5, (cx("xpgate_filter.a"), cy("xpgate_filter.a")), (cx("xpgate_filter.a"), cy("xpgate_diode.g")))
stack(cx("xpgate_filter.a"), cy("xpgate_filter.a"), 1, 4)
stack(cx("xpgate_filter.a"), cy("xpgate_diode.g"), 2, 3)
wire(4, 0.5, (19.25, 110.2), (19.25, cy("xpgate_filter.a")), (cx("xpgate_filter.a"), cy("xpgate_filter.a")))
top_plate(19.25, 111.4, 16.9, 110.75, 21.6, 230.0, low=4)    # pgate hold, its four units

# ---------------------------------------------------------------- degeneration
for device, resistor_ in (("xbleed", "xbleed_degeneration"), ("xload", "xload_degeneration"),
                          ("xpcascode_diode", "xpcascode_resistor"), ("xboost_load", "xboost_degeneration"),
                          ("xlimit_source", "xlimit_degeneration"), ("xpgate_diode", "xpgate_degeneration")):
    x = cx(f"{resistor_}.a")
    band = P[f"{device}.s"]
    wire(3, 0.5, (x, cy(f"{resistor_}.a")), (x, cy(f"{device}.s")))
    stack(x, cy(f"{resistor_}.a"), 1, 3)
    stack(x, cy(f"{device}.s"), 2, 3)
    if not band[0] <= x <= band[2]:
        wire(2, 0.5, (x, cy(f"{device}.s")), (cx(f"{device}.s"), cy(f"{device}.s")))
    top = cx(f"{resistor_}.b"), cy(f"{resistor_}.b")
    stripe = min((125.0, 145.0, 165.0), key=lambda level: abs(level - top[1]))
    wire(3, 0.5, top, (top[0], stripe))
    stack(*top, 1, 3)
    stack(top[0], stripe, 3, 4)

# ---------------------------------------------------------------- clamp_gate
D.box("m2", P["xclamp.g"][2] - 0.2, 60.3, cx("xclamp_delay.b") + 0.25, 61.0)
wire(2, 0.5, (cx("xclamp_delay.b"), 60.65), (cx("xclamp_delay.b"), cy("xclamp_delay.b")))
stack(cx("xclamp_delay.b"), cy("xclamp_delay.b"), 1, 2)
D.box("m2", -24.25, 60.3, -23.75, 62.2)
top_plate(-24.0, 63.2, -24.85, 62.55, -23.15, 67.0)          # clamp hold

# ---------------------------------------------------------------- IB, IBF
for device in ("xpgate_sink", "xbias_diode", "xpcascode_sink"):
    x = P[f"{device}.g"][0] + 0.3
    wire(3, 0.5, (x, cy(f"{device}.g")), (x, 88.5))
    stack(x, cy(f"{device}.g"), 2, 3)
wire(3, 0.5, (P["xpgate_sink.g"][0] + 0.3, 88.5), (EAST, 88.5))
D.box("m2", P["xbias_diode.d"][0], P["xbias_diode.d"][1], P["xbias_diode.d"][2], P["xbias_diode.g"][3])
port(3, EAST - 0.3, 88.5, "IB")
D.box("m2", P["xfollower_diode.d"][0], P["xfollower_diode.d"][1], P["xfollower_diode.d"][2], P["xfollower_diode.g"][3])
wire(3, 0.5, (cx("xfollower_diode.g"), cy("xfollower_diode.g")), (cx("xfollower_diode.g"), 40.0))
stack(cx("xfollower_diode.g"), cy("xfollower_diode.g"), 2, 3)
wire(3, 0.5, (108.0, cy("xfollower_sink.g")), (108.0, 40.0), (EAST, 40.0))
stack(108.0, cy("xfollower_sink.g"), 2, 3)
port(3, EAST - 0.3, 40.0, "IBF")

# ---------------------------------------------------------------- limiter
wire(4, 0.5, (cx("xlimit_source.d"), cy("xlimit_source.d")), (cx("xlimit_source.d"), 65.5), (100.5, 65.5),
     (100.5, cy("xlimit.g")))
stack(cx("xlimit_source.d"), cy("xlimit_source.d"), 2, 4)
stack(100.5, cy("xlimit.g"), 2, 4)
D.box("m2", P["xlimit.g"][2] - 0.2, P["xlimit.g"][1], 111.2, P["xlimit.g"][3])
wire(3, 0.5, (111.0, cy("xlimit.g")), (111.0, cy("xlimit_follower.g")))
stack(111.0, cy("xlimit.g"), 2, 3)
stack(111.0, cy("xlimit_follower.g"), 2, 3)
D.box("m2", 110.8, P["xlimit_follower.g"][1], P["xlimit_follower.d"][2], P["xlimit_follower.g"][3])
D.box("m2", P["xlimit_follower.d"][0], P["xlimit_follower.d"][1], P["xlimit_follower.d"][2], 86.5)
top_plate(113.0, 87.5, 112.15, 86.85, 113.85, 92.5)         # limiter reference decoupling
wire(2, 0.5, (cx("xlimit.d"), cy("xlimit_drain.a")), (cx("xlimit_drain.a"), cy("xlimit_drain.a")))
stack(cx("xlimit_drain.a"), cy("xlimit_drain.a"), 1, 2)
D.box("m2", P["xlimit_follower.s"][0], P["xlimit_input.g"][1], P["xlimit_follower.s"][2], P["xlimit_follower.s"][3])
D.box("m2", P["xlimit_follower.s"][0], P["xlimit_input.g"][1], P["xlimit_input.d"][2], P["xlimit_input.g"][3])
D.box("m2", P["xlimit_input.d"][0], P["xlimit_input.d"][1], P["xlimit_input.d"][2], P["xlimit_input.g"][3])

# ---------------------------------------------------------------- VSS
for x in (10.0, 45.0, 80.0):                                 # the row's tie to the ring
    wire(2, 1.0, (x, -3.1), (x, RING[1] - 0.6))
D.box("m1", -0.95, -3.0, -0.55, 0.5)                          # ties in the row: at its end to the one under it,
for x in TIE_X:                                              # in its gaps up to the sources' plate
    D.box("m2", x - 0.2, 0.5, x + 0.2, 29.5)
    array("via1", x - 0.2, 0.5, x + 0.2, 29.5, pitch=0.6)
    array("via2", x - 0.2, 0.5, x + 0.2, 29.5)
wire(1, 0.6, (-29.75, 40.0), (RING[0] - 0.6, 40.0))           # the clamp's tie to the ring
wire(3, 0.5, (86.0, cy("xboost.s")), (86.0, -3.1))          # boost source
stack(86.0, cy("xboost.s"), 2, 3)
stack(86.0, -3.1, 2, 3)
D.box("m2", 89.25, 8.0, 89.95, 10.0)                         # tie beside the cascode
array("via1", 89.3, 8.0, 89.9, 10.0)
wire(2, 0.5, (89.6, 8.55), (P["xboost.s"][2], 8.55))
D.box("m2", P["xfollower_sink.s"][0], 25.0, RING[2] + 0.6, 26.0)
D.box("m2", P["xfollower_diode.s"][0], 31.4, RING[2] + 0.6, 32.2)
tab(109.5, -6.6, 110.5, -3.0, 110.0, -6.0)                  # boost compensation's bottom plate
wire(2, 1.0, (110.0, -6.0), (110.0, RING[1] - 0.6))
tab(-41.8, 80.0, -40.0, 81.0, -41.6, 80.5)                   # clamp hold's bottom plate
wire(2, 1.0, (-41.6, 80.5), (RING[0] - 0.6, 80.5))
for device in ("xlimit_input", "xpgate_sink", "xbias_diode", "xpcascode_sink"):
    D.box("m2", cx(f"{device}.s") - 0.2, 69.8, cx(f"{device}.s") + 0.2, P[f"{device}.s"][3])
D.box("m2", 74.0, 69.5, RING[2] + 0.6, 70.5)                 # ties of the sinks and the replica
array("via1", 74.5, 69.5, 94.5, 70.5)
array("via1", 105.5, 69.5, 125.5, 70.5)
stack(cx("xlimit_drain.b"), cy("xlimit_drain.b"), 1, 2)
wire(2, 0.5, (cx("xlimit_drain.b"), cy("xlimit_drain.b")), (RING[2] + 0.6, cy("xlimit_drain.b")))
tab(124.6, 95.0, 125.6, 96.0, 125.2, 95.5)                   # limiter decoupling's bottom plate
wire(2, 0.5, (125.2, 95.5), (RING[2] + 0.6, 95.5))
port(2, 45.0, RING[1] - 0.6, "VSS")
for y in (RING[1] - 0.6, RING[3] + 0.6):                      # Metal2 over the guard ring
    D.box("m2", RING[0] - 1.2, y - 0.6, RING[2] + 1.2, y + 0.6)
    array("via1", RING[0], y - 0.3, RING[2], y + 0.3, pitch=2.0)
for x in (RING[0] - 0.6, RING[2] + 0.6):
    D.box("m2", x - 0.6, RING[1] - 1.2, x + 0.6, RING[3] + 1.2)
    array("via1", x - 0.3, RING[1], x + 0.3, RING[3], pitch=2.0)

# ---------------------------------------------------------------- VDDA
for y in (RING[1] - 0.6, RING[3] + 0.6):                      # Metal4 ring over the guard ring
    D.box("m4", RING[0] - 1.6, y - 1.0, RING[2] + 1.6, y + 1.0)
for x in (RING[0] - 0.6, RING[2] + 0.6):
    D.box("m4", x - 1.0, RING[1] - 1.6, x + 1.0, RING[3] + 1.6)
D.box("m4", RING[0], 107.0, 100.6, 109.0)                     # over the PMOS row's upper well tie
array("via4", 74.4, 107.4, 99.6, 108.6, pitch=2.0)           # pcascode decoupling's bottom plate
for x in (2.0, 36.0, 71.0):
    stack(x, 108.0, 1, 4)
    D.box("m1", x - 0.3, 107.0, x + 0.3, 108.0)
for y in (125.0, 145.0, 165.0, 185.0, 205.0, 225.0):          # stripes under the MIMs
    D.box("m4", RING[0], y - 1.0, RING[2], y + 1.0)
    for key in [k for k in P if k.startswith(("xpgate_hold.", "xpgate_decoupling."))]:
        if P[key][1] + 1.0 < y < P[key][3] - 1.0:
            array("via4", P[key][0] + 1.0, y - 0.6, P[key][2] - 1.0, y + 0.6, pitch=2.0)
stack(-27.0, 50.0, 2, 4)                                      # clamp drain
wire(4, 1.0, (-27.0, 50.0), (RING[0] - 0.6, 50.0))
stack(95.0, 43.0, 2, 4)                                       # follower drain
wire(4, 1.0, (95.0, 43.0), (RING[2] + 0.6, 43.0))
port(4, 45.0, RING[3] + 0.6, "VDDA")

count = draw.check_devices(SCHEMATIC, TOP, DRAWN)
width, height = D.write(OUTPUT)
print(f"preamp: {count} devices, {width:.1f} x {height:.1f} um")

# ----------------------------------------------------------------------------
# layout/core.py   DA2-DA3 core drawn from its schematic
# ----------------------------------------------------------------------------
"""Draws the cell core of cells/core.sp with the kit's PCells.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py \
        [-rd netlist=cells/core.sp] [-rd output=build/layout/core.gds]

Every size and connection is read from the schematic at run time. Devices are
placed in rows (matched groups first), rows are stacked with a routing channel
between each two, and a channel router joins the pins: M2 stubs, one M3 track
per net and channel, M4 trunks between channels.
"""
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schematic  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = globals().get("netlist") or os.path.join(ROOT, "cells", "core.sp")
OUTPUT = globals().get("output") or os.path.join(ROOT, "build", "layout", "core.gds")
TOP = "core"

# ============================================================================
# layers and rules
# ============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickox": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}
GRID = 0.005
WIRE = 0.40          # M2-M4 wires, as wide as the via landings so that no notch forms
PAD = 0.40           # via landing, above the 0.144 um2 minimum area
VIA = 0.19
PITCH = 0.80         # tracks and trunks
MOS_GAP = 1.20       # active to active inside a row
GROUP_GAP = 2.40     # between matched groups
RES_GAP = 0.60       # SalBlock to SalBlock
CAP_GAP = 2.40       # Metal5 plate to plate
RES_UNIT_MAX = 24.0  # longest resistor segment, sets the row height
CAP_UNIT_MAX = 1400.0  # largest MIM unit in um2
RING = 1.0           # guard ring width
RING_MARGIN = 2.0
PORT_REACH = 2.0     # port stubs beyond the ring
MATCHED_CAPS = ("xc2", "xc3")   # split into the common-centroid array

INPUTS_LEFT = True


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def nm(value):
    return int(round(value * 1000))


def text_value(value):
    return f"{round(value, 4):g}u"


# ============================================================================
# drawing surface
# ============================================================================
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.index[layer]).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(pya.Text(text, pya.Trans(nm(x), nm(y))))

    def place(self, pcell, x, y):
        self.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(nm(x), nm(y))))

    def via(self, level, x, y):
        """One via between metal level and level + 1, with landing pads on both."""
        cut = {1: "via1", 2: "via2", 3: "via3", 4: "via4"}[level]
        self.square(cut, x, y, VIA)
        self.square(f"m{level}", x, y, PAD)
        self.square(f"m{level + 1}", x, y, PAD)


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, snap(x), snap(y), side


class Row:
    """Devices of one row, drawn in a cell of their own with pins facing a side."""

    def __init__(self, name, layout):
        self.name = name
        self.cell = layout.create_cell(f"row_{name}")
        self.canvas = Canvas(layout, self.cell)
        self.pins = []
        self.m4 = []          # Metal4 obstacles for trunks
        self.taps = []        # substrate strips (y1, y2) that run to the ring
        self.height = 0.0
        self.flip = False
        self.y0 = 0.0

    def pin(self, net, x, y, side):
        self.pins.append(Pin(net, x, y, side))

    def place_at(self, y0):
        self.y0 = y0

    def to_global(self, y):
        return snap(self.y0 + (self.height - y if self.flip else y))

    def global_side(self, side):
        return {"up": "down", "down": "up"}[side] if self.flip else side

    def bounds(self):
        box = self.cell.bbox()
        return box.left / 1000, box.right / 1000


# ============================================================================
# kit devices
# ============================================================================
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        if self.library is None:
            raise LayoutError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
        self.cache = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        found = []
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_box() or shapes.shape().is_polygon():
                box = shapes.shape().bbox().transformed(shapes.trans())
                found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes.next()
        return sorted(found)


# ============================================================================
# device groups
# ============================================================================
def is_mos(device):
    return device.model in ("sg13_hv_nmos", "sg13_hv_pmos")


def pairs_of(devices):
    """Matched pairs: same parent, model and sizes, names that differ in the last letter."""
    stems = {}
    for device in devices:
        stems.setdefault((device.parent, device.leaf[:-1], device.model,
                          tuple(sorted(device.sizes.items()))), []).append(device)
    paired, singles = [], []
    for members in stems.values():
        if len(members) == 2:
            paired.append(tuple(sorted(members, key=lambda d: d.leaf)[::-1]))
        else:
            singles.extend(members)
    order = {device.name: index for index, device in enumerate(devices)}
    paired.sort(key=lambda pair: order[pair[0].name])
    singles.sort(key=lambda device: order[device.name])
    return paired, singles


def mos_units(device, parts):
    """Split a transistor into equal units: (unit width, fingers per unit)."""
    width, fingers = device.sizes["w"], int(round(device.sizes.get("ng", 1)))
    if parts > 1 and fingers % parts == 0:
        fingers //= parts
    finger = snap(width / parts / fingers)
    if finger < 0.30:
        raise LayoutError(f"{device.name}: fingers of {finger} um are below the kit's 0.30 um")
    drawn = finger * fingers * parts
    if abs(drawn - width) > 0.001 * width:
        raise LayoutError(f"{device.name}: w={width} um does not split into {parts} units on the 5 nm grid")
    return finger * fingers, fingers


def centroid_order(pair, parts):
    """ABBA for two units each, repeated for more."""
    a, b = pair
    order = []
    for index in range(parts // 2):
        order += [(a, 2 * index), (b, 2 * index), (b, 2 * index + 1), (a, 2 * index + 1)]
    return order


# ============================================================================
# transistor rows
# ============================================================================
TAP_LOW, TAP_HIGH = 0.50, 1.30     # substrate or well strip in the row frame
ACTIVE_BOTTOM = 2.90               # lowest active edge in the row frame


def mos_row(name, layout, kit, slots, vss, well_net=None):
    """slots: list of (device, terminals, width, fingers) or None for a group gap.

    Row frame: source and drain pins face down, gate pins face up.
    """
    row = Row(name, layout)
    canvas = row.canvas
    pmos = well_net is not None
    placed, x = [], 0.0
    for slot in slots:
        if slot is None:
            x += GROUP_GAP - MOS_GAP
            continue
        device, terminals, width, fingers = slot
        kind = "pmosHV" if device.model == "sg13_hv_pmos" else "nmosHV"
        pcell = kit.cell(kind, w=text_value(width), l=text_value(device.sizes["l"]), ng=str(fingers))
        active = kit.boxes(pcell, "activ")
        left = min(box[0] for box in active)
        right = max(box[2] for box in active)
        placed.append((snap(x - left), device, terminals, pcell))
        x += right - left + MOS_GAP
    shift = snap(-(x - MOS_GAP) / 2)

    tallest = 0.0
    for offset, device, terminals, pcell in placed:
        ux = offset + shift
        canvas.place(pcell, ux, ACTIVE_BOTTOM)
        finger_width = max(box[3] for box in kit.boxes(pcell, "activ"))
        tallest = max(tallest, finger_width)
        strips = kit.boxes(pcell, "m1")
        polys = kit.boxes(pcell, "poly")
        active = kit.boxes(pcell, "activ")
        left = ux + min(box[0] for box in active)
        right = ux + max(box[2] for box in active)
        center = snap((left + right) / 2)
        x_source, x_drain = snap(center - 0.45), snap(center + 0.45)
        base = ACTIVE_BOTTOM
        top = base + finger_width

        # gate: poly bar above the active, contacts, Metal1 bar
        bar_left, bar_right = ux + polys[0][0], ux + polys[-1][2]
        for poly in polys:
            canvas.box("poly", ux + poly[0], top, ux + poly[2], top + 0.60)
        canvas.box("poly", bar_left, top + 0.30, bar_right, top + 0.60)
        count = max(1, int((bar_right - bar_left - 0.14 + 0.18) / 0.36))
        start = snap((bar_left + bar_right) / 2 - (count * 0.36 - 0.18) / 2)
        for index in range(count):
            canvas.box("cont", start + index * 0.36, top + 0.37, start + index * 0.36 + 0.16, top + 0.53)
        canvas.box("m1", bar_left, top + 0.30, bar_right, top + 0.60)
        x_gate = snap(min(max(center, bar_left + 0.15), bar_right - 0.15))
        canvas.square("via1", x_gate, top + 0.45, VIA)
        canvas.square("m2", x_gate, top + 0.45, PAD)
        row.pin(terminals["g"], x_gate, top + 0.45, "up")

        # source: strips down to a Metal1 bar below the active
        sources = [ux + (s[0] + s[2]) / 2 for s in strips[0::2]]
        for source in strips[0::2]:
            canvas.box("m1", ux + source[0], base - 0.30, ux + source[2], base)
        canvas.box("m1", min(sources[0] - 0.08, x_source - PAD / 2), base - 0.60,
                   max(sources[-1] + 0.08, x_source + PAD / 2), base - 0.30)
        canvas.square("via1", x_source, base - 0.45, VIA)
        canvas.square("m2", x_source, base - 0.45, PAD)
        row.pin(terminals["s"], x_source, base - 0.45, "down")

        # drain: vias on the strips to a Metal2 bar across the active
        drains = [snap(ux + (s[0] + s[2]) / 2) for s in strips[1::2]]
        middle = snap(base + finger_width / 2)
        for drain in drains:
            canvas.square("m1", drain, middle, PAD)
            canvas.square("via1", drain, middle, VIA)
        canvas.box("m2", min(drains + [x_drain]) - PAD / 2, middle - PAD / 2,
                   max(drains + [x_drain]) + PAD / 2, middle + PAD / 2)
        row.pin(terminals["d"], x_drain, middle, "down")

        if pmos and terminals["b"] != well_net:
            raise LayoutError(f"{device.name}: bulk {terminals['b']} differs from the well's {well_net}")
        if not pmos and terminals["b"] != vss:
            raise LayoutError(f"{device.name}: NMOS bulk {terminals['b']} is not the substrate {vss}")

    left, right = row.bounds()
    high = ACTIVE_BOTTOM + tallest
    canvas.box("thickox", left - 0.50, ACTIVE_BOTTOM - 0.90, right + 0.50, high + 0.90)
    row.height = snap(high + 1.40)
    if pmos:
        # n-well over the row with its tie strip
        canvas.box("nwell", left - 1.20, TAP_LOW - 0.70, right + 1.20, high + 1.40)
        tap_left, tap_right = left - 0.40, right + 0.40
        canvas.box("activ", tap_left, TAP_LOW, tap_right, TAP_HIGH)
        strip(canvas, tap_left, tap_right, TAP_LOW, TAP_HIGH)
        middle = snap((TAP_LOW + TAP_HIGH) / 2)
        taken = [pin.x for pin in row.pins if pin.side == "down"]
        free = [snap(tap_left + 0.6 + 0.4 * k) for k in range(int((tap_right - tap_left - 1.2) / 0.4) + 1)]
        free = [x for x in free if all(abs(x - other) >= PITCH for other in taken)]
        if not free:
            raise LayoutError(f"row {name}: no room for the well tie's pin")
        for x_tap in sorted({free[0], free[len(free) // 2], free[-1]}):
            canvas.square("via1", x_tap, middle, VIA)
            canvas.square("m2", x_tap, middle, PAD)
            row.pin(well_net, x_tap, middle, "down")
        row.height = snap(high + 2.20)
    else:
        row.taps.append((TAP_LOW, TAP_HIGH))
    return row


def strip(canvas, x1, x2, y1, y2):
    """Contacts and Metal1 along a tie strip of Activ."""
    count = int((x2 - x1 - 0.14 + 0.18) / 0.36)
    start = snap((x1 + x2) / 2 - (count * 0.36 - 0.18) / 2)
    middle = (y1 + y2) / 2
    for index in range(count):
        canvas.box("cont", start + index * 0.36, middle - 0.08, start + index * 0.36 + 0.16, middle + 0.08)
    canvas.box("m1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


# ============================================================================
# resistor rows
# ============================================================================
def resistor_row(name, layout, kit, groups, vss):
    """groups: list of lists of (device or None, terminals) units, left to right.

    Units are rppd bars standing upright; a None device is a dummy on vss.
    Row frame: bottom heads face down, top heads face up.
    """
    row = Row(name, layout)
    canvas = row.canvas
    flat = [unit for group in groups for unit in group]
    x, placed = 0.0, []
    for index, (width, length, bottom, top) in enumerate(flat):
        pcell = kit.cell("rppd", w=text_value(width), l=text_value(length), b="0")
        body = kit.boxes(pcell, "psd")
        left = min(box[0] for box in body)
        right = max(box[2] for box in body)
        placed.append((snap(x - left), pcell, width, bottom, top))
        x += right - left + RES_GAP
    shift = snap(-(x - RES_GAP) / 2)
    base = 1.40
    highest = 0.0
    for offset, pcell, width, bottom, top in placed:
        ux = offset + shift
        canvas.place(pcell, ux, base)
        heads = sorted(kit.boxes(pcell, "m1"), key=lambda box: box[1])
        center = snap(ux + width / 2)
        for head, net, side in ((heads[0], bottom, "down"), (heads[-1], top, "up")):
            y = snap(base + (head[1] + head[3]) / 2)
            canvas.square("via1", center, y, VIA)
            canvas.square("m2", center, y, PAD)
            row.pin(net, center, y, side)
        highest = max(highest, base + heads[-1][3])
    row.height = snap(highest + 1.0)
    return row


def resistor_units(device, parts, first_side="bottom"):
    """Series units of one resistor: (w, l, bottom net, top net) each.

    The ends of the resistor sit on bottom heads when parts is even.
    """
    width, length = device.sizes["w"], device.sizes["l"]
    if device.sizes.get("b", 0):
        raise LayoutError(f"{device.name}: rppd with b={device.sizes['b']:g}; the layout draws straight bars (b=0)")
    unit = snap(length / parts)
    if abs(unit * parts - length) > 0.001 * length:
        raise LayoutError(f"{device.name}: l={length} um does not split into {parts} units on the 5 nm grid")
    plus, minus = device.terminals["plus"], device.terminals["minus"]
    joints = [f"{device.name.replace('.', '_')}_joint{index}" for index in range(parts - 1)]
    nodes = [plus] + joints + [minus]
    units = []
    for index in range(parts):
        low, high = nodes[index], nodes[index + 1]
        if index % 2:
            low, high = high, low
        units.append((width, unit, low, high))
    return units


# ============================================================================
# capacitor rows
# ============================================================================
def capacitor_row(name, layout, kit, units):
    """units: (side, top-plate net, bottom-plate net, cell width) for each MIM, left to right.

    Row frame: both plates reach pins that face down.
    """
    row = Row(name, layout)
    canvas = row.canvas
    base = 6.0
    x = -(sum(unit[3] + 1.2 for unit in units) + CAP_GAP * (len(units) - 1)) / 2
    highest = 0.0
    for side, top_net, bottom_net, cell in units:
        cell += 1.2
        pcell = kit.cell("cmim", w=text_value(side), l=text_value(side))
        ux = snap(x + (cell - side) / 2)
        canvas.place(pcell, ux, base)
        highest = max(highest, base + side + 0.6)

        # bottom plate: Metal5 tab down to a via stack
        x_bottom = snap(ux + side * 0.3)
        canvas.box("m5", x_bottom - 0.5, base - 3.6, x_bottom + 0.5, base - 0.6)
        y_bottom = snap(base - 3.2)
        for level in (4, 3, 2):
            canvas.via(level, x_bottom, y_bottom)
        row.pin(bottom_net, x_bottom, y_bottom, "down")
        row.m4.append((x_bottom - PAD / 2, y_bottom - PAD / 2, x_bottom + PAD / 2, y_bottom + PAD / 2))

        # top plate: TopMetal1 strap to a TopVia1 on a Metal5 island, then a via stack
        x_top = snap(ux + side * 0.7)
        canvas.box("tm1", x_top - 1.0, base - 4.8, x_top + 1.0, base + min(2.0, side / 2))
        canvas.box("m5", x_top - 0.4, base - 5.3, x_top + 0.4, base - 3.6)
        canvas.square("topvia1", x_top, base - 4.0, 0.42)
        y_top = snap(base - 4.9)
        for level in (4, 3, 2):
            canvas.via(level, x_top, y_top)
        row.pin(top_net, x_top, y_top, "down")
        row.m4.append((x_top - PAD / 2, y_top - PAD / 2, x_top + PAD / 2, y_top + PAD / 2))
        x += cell + CAP_GAP
    row.height = snap(highest + 1.2)
    return row


def cap_split(device, count=None):
    """Equal square units of one MIM: (side, count)."""
    area = device.sizes["w"] * device.sizes["l"]
    if count is None:
        count = max(1, math.ceil(area / CAP_UNIT_MAX))
    side = round(math.sqrt(area / count) / 0.01) * 0.01
    if abs(side * side * count - area) > 0.002 * area:
        raise LayoutError(f"{device.name}: {area:.1f} um2 does not split into {count} squares")
    return round(side, 2), count


def centroid_array(caps, columns_max=3):
    """Common-centroid grid of matched MIM units: list of rows of (device, side).

    Units of each capacitor sit in pairs mirrored through the array's centre;
    the capacitor with fewer units takes the positions nearest the centre.
    """
    needs = sorted(((count, device, side) for device, side, count in caps), key=lambda item: (item[0], item[1].name))
    total = sum(count for count, _, _ in needs)
    rows = 1 if total <= columns_max else 2
    columns = math.ceil(total / rows)
    if rows * columns != total:
        raise LayoutError(f"{total} matched MIM units do not fill a {rows} x {columns} common-centroid array")
    cells = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda rc: ((rc[0] - (rows - 1) / 2) ** 2 * 4 + (rc[1] - (columns - 1) / 2) ** 2, rc))
    grid = [[None] * columns for _ in range(rows)]
    free = list(cells)
    for count, device, side in needs:
        if count % 2 and total % 2 == 0:
            raise LayoutError(f"{device.name}: an odd unit count has no mirrored place in the array")
        placed = 0
        while placed < count:
            r, c = free.pop(0)
            mirror = (rows - 1 - r, columns - 1 - c)
            grid[r][c] = (device, side)
            placed += 1
            if mirror != (r, c) and placed < count:
                free.remove(mirror)
                grid[mirror[0]][mirror[1]] = (device, side)
                placed += 1
    return grid


# ============================================================================
# channel router
# ============================================================================
class Track:
    def __init__(self, net, channel):
        self.net, self.channel = net, channel
        self.xs = []
        self.y = 0.0


def route(canvas, rows, ports, vss, ring_x):
    """Channels between the rows, one track per net and side; trunks on Metal4.

    ring_x: x of the guard ring's left and right Metal2 columns, for the substrate net.
    Returns the tracks for labelling.
    """
    for row in rows:
        for side in ("up", "down"):
            xs = sorted(pin.x for pin in row.pins if pin.side == side)
            for a, b in zip(xs, xs[1:]):
                if b - a < PITCH - 0.001:
                    raise LayoutError(f"row {row.name}: pins at {a} and {b} um are closer than the {PITCH} um pitch")
    count = len(rows) + 1
    below = [[] for _ in range(count)]     # pins reaching channel i from the row under it
    above = [[] for _ in range(count)]     # from the row over it
    for index, row in enumerate(rows):
        for pin in row.pins:
            side = row.global_side(pin.side)
            if side == "up":
                below[index + 1].append(pin)
            else:
                above[index].append(pin)

    channels = []
    for index in range(count):
        low_nets = {pin.net for pin in below[index]}
        high_nets = {pin.net for pin in above[index]}
        shared = sorted(low_nets & high_nets)
        # a net shared by both rows takes one middle track if the stubs allow it
        order = vertical_order(shared, below[index], above[index])
        lower = sorted(low_nets - set(order), key=lambda net: mean_x(below[index], net))
        upper = sorted(high_nets - set(order), key=lambda net: mean_x(above[index], net))
        tracks = ([(net, "low") for net in lower] + [(net, "both") for net in order]
                  + [(net, "high") for net in upper])
        channels.append(tracks)

    # heights: channel, row, channel, row ...
    y = 0.0
    track_of = {}
    all_tracks = []
    for index in range(count):
        tracks = channels[index]
        height = max(2.0, PITCH * (len(tracks) + 1))
        for position, (net, reach) in enumerate(tracks):
            track = Track(net, index)
            track.y = snap(y + PITCH * (position + 1))
            track.reach = reach
            track_of[(index, net, reach)] = track
            all_tracks.append(track)
        y += height
        if index < len(rows):
            rows[index].place_at(snap(y))
            y += rows[index].height

    # stubs on Metal2 from each pin to its track
    for index, row in enumerate(rows):
        for pin in row.pins:
            side = row.global_side(pin.side)
            channel = index + 1 if side == "up" else index
            track = (track_of.get((channel, pin.net, "both"))
                     or track_of.get((channel, pin.net, "low" if side == "up" else "high")))
            y_pin = row.to_global(pin.y)
            canvas.box("m2", pin.x - WIRE / 2, min(y_pin, track.y), pin.x + WIRE / 2, max(y_pin, track.y))
            canvas.via(2, pin.x, track.y)
            track.xs.append(pin.x)

    # trunks on Metal4 for nets with tracks in more than one place
    by_net = {}
    for track in all_tracks:
        by_net.setdefault(track.net, []).append(track)
    obstacles = []
    for row in rows:
        for x1, y1, x2, y2 in row.m4:
            ys = sorted((row.to_global(y1), row.to_global(y2)))
            obstacles.append((x1, ys[0], x2, ys[1]))
    lefts, rights = zip(*(row.bounds() for row in rows))
    x_low, x_high = min(lefts), max(rights)
    trunks = []
    for net in sorted(by_net, key=lambda n: (-len(by_net[n]), n)):
        tracks = by_net[net]
        if net == vss:
            for track in tracks:
                track.xs.append(ring_x[0])
                canvas.via(2, ring_x[0], track.y)
            continue
        if len(tracks) < 2:
            continue
        y1, y2 = min(t.y for t in tracks), max(t.y for t in tracks)
        xs = [x for t in tracks for x in t.xs]
        wanted = snap(sum(xs) / len(xs))
        x = free_column(wanted, y1, y2, trunks, obstacles, x_low, x_high, net)
        trunks.append((x, y1, y2))
        canvas.box("m4", x - WIRE / 2, y1 - PAD / 2, x + WIRE / 2, y2 + PAD / 2)
        for track in tracks:
            canvas.via(3, x, track.y)
            track.xs.append(x)

    # ports run to the cell's edge on their lowest track
    edges = {}
    for net, side in ports.items():
        tracks = by_net.get(net)
        if not tracks:
            raise LayoutError(f"port {net} reaches no device")
        track = min(tracks, key=lambda t: t.y)
        edge = ring_x[2] if side == "left" else ring_x[3]
        track.xs.append(edge)
        edges[net] = (edge, track.y)

    for track in all_tracks:
        canvas.box("m3", min(track.xs) - PAD / 2, track.y - WIRE / 2, max(track.xs) + PAD / 2, track.y + WIRE / 2)
    return y, edges


def mean_x(pins, net):
    xs = [pin.x for pin in pins if pin.net == net]
    return (sum(xs) / len(xs), net)


def vertical_order(shared, low_pins, high_pins):
    """Order of the middle tracks, bottom first, so that no rising stub meets a falling one.

    A net whose constraints form a cycle leaves the middle and takes two tracks.
    """
    shared = list(shared)
    while True:
        under = {net: set() for net in shared}       # under[a]: nets whose track must lie above a's
        for low in low_pins:
            for high in high_pins:
                if low.net not in under or high.net not in under:
                    continue
                distance = abs(low.x - high.x)
                if low.net == high.net and 0.001 < distance < PITCH:
                    under[low.net].add(low.net)             # two vias too close: no shared track
                elif low.net != high.net and distance < PITCH:
                    under[low.net].add(high.net)
        order, left = [], set(shared)
        while left:
            ready = sorted(net for net in left if not any(net in under[other] for other in left))
            if not ready:
                break
            order.append(ready[0])
            left.remove(ready[0])
        if not left:
            return order
        shared.remove(max(sorted(left), key=lambda net: len(under[net] & left)))


def free_column(wanted, y1, y2, trunks, obstacles, x_low, x_high, net):
    """Nearest Metal4 column to wanted that no trunk or obstacle occupies."""
    mirrored = net.endswith(("n", "N"))
    for step in range(0, 2000):
        for sign in ((-1, 1) if mirrored else (1, -1)):
            x = snap(wanted + sign * step * PITCH / 2)
            if not x_low <= x <= x_high:
                continue
            if any(abs(x - tx) < PITCH - 0.001 and ty1 - PITCH < y2 and y1 < ty2 + PITCH for tx, ty1, ty2 in trunks):
                continue
            if any(ox1 - 0.45 < x < ox2 + 0.45 and oy1 - 0.5 < y2 and y1 < oy2 + 0.5 for ox1, oy1, ox2, oy2 in obstacles):
                continue
            return x
    raise LayoutError(f"no free Metal4 column for the trunk of {net}")


# ============================================================================
# the core
# ============================================================================
def plan(devices, ports):
    """Rows from the netlist: per stage transistors, then resistors; then the
    p-channel row, then the capacitors."""
    vss = "VSS" if "VSS" in ports else None
    vdda = "VDDA" if "VDDA" in ports else None
    if vss is None:
        raise LayoutError("the core has no VSS port for its substrate")
    stages = []
    for device in devices:
        if device.path[0] not in stages:
            stages.append(device.path[0])
    unplaced = {device.name for device in devices}
    rows = []
    pmos_slots = []
    caps = []
    for stage in stages:
        members = [d for d in devices if d.path[0] == stage]
        stage_ports = {net for d in members for net in d.terminals.values() if not net.startswith(stage + "_")}

        # transistors: input pair first, then the other pairs, then singles
        mos = [d for d in members if is_mos(d)]
        pairs, singles = pairs_of(mos)
        inputs = [p for p in pairs if p[0].terminals["g"] in stage_ports and p[1].terminals["g"] in stage_ports]
        inputs.sort(key=lambda p: -p[0].sizes["w"])
        ordered = inputs[:1] + [p for p in pairs if p not in inputs[:1]]
        groups = []
        for pair in ordered:
            fingers = int(round(pair[0].sizes.get("ng", 1)))
            split = 2 if (pair is ordered[0] and pair in inputs) or (fingers >= 2 and fingers % 2 == 0) else 1
            if split == 2:
                units = {d.name: mos_units(d, 2) for d in pair}
                group = [(d, dict(d.terminals),) + units[d.name] for d, _ in centroid_order(pair, 2)]
            else:
                group = [(d, dict(d.terminals)) + mos_units(d, 1) for d in pair]
            groups.append(group)
        for device in singles:
            groups.append([(device, dict(device.terminals)) + mos_units(device, 1)])
        nmos_groups = [g for g in groups if g[0][0].model == "sg13_hv_nmos"]
        pmos_groups = [g for g in groups if g[0][0].model == "sg13_hv_pmos"]
        for group in nmos_groups + pmos_groups:
            for slot in group:
                unplaced.discard(slot[0].name)
        rows += [("mos", f"{stage}_mos{index}", chunk) for index, chunk in enumerate(pack(nmos_groups, stage))]
        for group in pmos_groups:
            pmos_slots.append(group)

        # resistors: matched pairs interleaved ABBA, singles in the middle, dummies at the ends
        resistors = [d for d in members if d.model == "rppd"]
        rpairs, rsingles = pairs_of(resistors)
        for device in resistors:
            if device.terminals["bulk"] != vss:
                raise LayoutError(f"{device.name}: rppd bulk {device.terminals['bulk']} is not the substrate {vss}")
        rgroups = []
        for a, b in rpairs:
            parts = 2 * max(1, math.ceil(a.sizes["l"] / (2 * RES_UNIT_MAX)))
            ua, ub = resistor_units(a, parts), resistor_units(b, parts)
            group = []
            for index in range(parts // 2):
                group += [ua[2 * index], ub[2 * index], ub[2 * index + 1], ua[2 * index + 1]]
            rgroups.append(group)
            unplaced -= {a.name, b.name}
        middle = []
        for device in rsingles:
            parts = max(1, math.ceil(device.sizes["l"] / RES_UNIT_MAX))
            middle.append(resistor_units(device, parts))
            unplaced.discard(device.name)
        half = len(rgroups) // 2
        rgroups = rgroups[:half] + middle + rgroups[half:]
        if rgroups:
            first, last = rgroups[0][0], rgroups[-1][-1]
            rgroups = [[(first[0], first[1], vss, vss)]] + rgroups + [[(last[0], last[1], vss, vss)]]
            rows.append(("res", f"{stage}_res", rgroups))

        caps += [d for d in members if d.model == "cap_cmim"]

    if pmos_slots:
        wells = {slot[0].terminals["b"] for group in pmos_slots for slot in group}
        if len(wells) != 1:
            raise LayoutError(f"p-channel bulks on several nets ({', '.join(sorted(wells))}) need wells of their own")
        rows.append(("pmos", "pmos", (pmos_slots, wells.pop())))

    # capacitors: matched ones split into a common-centroid array, the rest in a row
    matched = [d for d in caps if d.leaf in MATCHED_CAPS]
    others = [d for d in caps if d.leaf not in MATCHED_CAPS]
    for device in caps:
        unplaced.discard(device.name)
    if others:
        units = []
        for device in others:
            side, count = cap_split(device)
            units += [(side, device.terminals["plus"], device.terminals["minus"], side)] * count
        rows.append(("cap", "caps", units))
    if matched:
        smallest = min(d.sizes["w"] * d.sizes["l"] for d in matched)
        unit = smallest / 2
        split = []
        for device in matched:
            count = max(2, 2 * round(device.sizes["w"] * device.sizes["l"] / unit / 2))
            side, count = cap_split(device, count)
            split.append((device, side, count))
        grid = centroid_array(split)
        cell = max(side for _, side, _ in split)
        for index, line in enumerate(grid):
            units = [(side, d.terminals["plus"], d.terminals["minus"], cell) for d, side in line]
            rows.append(("cap", f"centroid{index}", units))

    if unplaced:
        raise LayoutError(f"no place for {', '.join(sorted(unplaced))}")
    return rows, vss, vdda


def pack(groups, stage, width_max=110.0):
    """Groups of transistor units into rows no wider than width_max."""
    def width(group):
        return sum(estimate(slot) for slot in group) + MOS_GAP * (len(group) - 1)

    rows, current, used = [], [], 0.0
    for group in groups:
        needed = width(group) + (GROUP_GAP if current else 0)
        if current and used + needed > width_max:
            rows.append(current)
            current, used = [], 0.0
            needed = width(group)
        current.append(group)
        used += needed
    if current:
        rows.append(current)
    # widest group in the middle, the others alternating around it
    arranged = []
    for groups_in_row in rows:
        line = []
        for index, group in enumerate(groups_in_row):
            if index % 2:
                line = [group] + line
            else:
                line = line + [group]
        slots = []
        for group in line:
            if slots:
                slots.append(None)
            slots += group
        arranged.append(slots)
    return arranged


def estimate(slot):
    device, _, width, fingers = slot
    return fingers * (device.sizes["l"] + 0.38) + 0.30


def draw(schematic_path, output_path):
    ports, devices = schematic.flatten(schematic.read(schematic_path), TOP)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    kit = Kit(layout)

    specs, vss, vdda = plan(devices, ports)
    rows = []
    for kind, name, content in specs:
        if kind == "mos":
            row = mos_row(name, layout, kit, content, vss)
            row.flip = True
        elif kind == "pmos":
            groups, well = content
            slots = []
            for group in groups:
                if slots:
                    slots.append(None)
                slots += group
            row = mos_row(name, layout, kit, slots, vss, well_net=well)
            row.flip = True
        elif kind == "res":
            row = resistor_row(name, layout, kit, content, vss)
        else:
            row = capacitor_row(name, layout, kit, content)
        rows.append(row)

    # guard ring columns
    lefts, rights = zip(*(row.bounds() for row in rows))
    inner_left = snap(min(lefts) - RING_MARGIN - 2.0)
    inner_right = snap(max(rights) + RING_MARGIN + 2.0)
    ring_x = (snap(inner_left - RING / 2), snap(inner_right + RING / 2),
              snap(inner_left - RING - PORT_REACH), snap(inner_right + RING + PORT_REACH))
    sides = {port: ("right" if port.upper().startswith("OUT") else "left") for port in ports}
    height, edges = route(canvas, rows, sides, vss, ring_x)

    # rows into the core
    for row in rows:
        trans = pya.Trans(0, row.flip, 0, nm(row.y0 + (row.height if row.flip else 0)))
        instance = top.insert(pya.CellInstArray(row.cell.cell_index(), trans))
        for y1, y2 in row.taps:
            g1, g2 = sorted((row.to_global(y1), row.to_global(y2)))
            canvas.box("activ", inner_left - 0.1, g1, inner_right + 0.1, g2)
            canvas.box("psd", inner_left - 0.1, g1 - 0.20, inner_right + 0.1, g2 + 0.20)
            strip(canvas, inner_left - 0.1, inner_right + 0.1, g1, g2)
        instance.flatten(1)
        layout.delete_cell(row.cell.cell_index())

    # substrate ring on VSS
    bottom, top_y = -RING_MARGIN, snap(height + RING_MARGIN)
    outer = (inner_left - RING, bottom - RING, inner_right + RING, top_y + RING)
    for x1, y1, x2, y2 in ((outer[0], outer[1], outer[2], bottom), (outer[0], top_y, outer[2], outer[3]),
                           (outer[0], bottom, inner_left, top_y), (inner_right, bottom, outer[2], top_y)):
        canvas.box("activ", x1, y1, x2, y2)
        canvas.box("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    for x1, x2, y1, y2 in ((outer[0], outer[2], outer[1], bottom), (outer[0], outer[2], top_y, outer[3])):
        strip(canvas, x1, x2, y1, y2)
    for x_ring in ring_x[:2]:
        count = int((top_y - bottom - 0.14 + 0.18) / 0.36) - 2
        start = snap((bottom + top_y) / 2 - (count * 0.36 - 0.18) / 2)
        for index in range(count):
            canvas.box("cont", x_ring - 0.08, start + index * 0.36, x_ring + 0.08, start + index * 0.36 + 0.16)
        canvas.box("m1", x_ring - RING / 2 + 0.05, bottom - 0.5, x_ring + RING / 2 - 0.05, top_y + 0.5)
        canvas.box("m2", x_ring - 0.35, bottom, x_ring + 0.35, top_y)
        for index in range(int((top_y - bottom) / 2.0)):
            canvas.square("via1", x_ring, snap(bottom + 1.0 + index * 2.0), VIA)

    # port labels at the cell's edge
    for net, (x, y) in edges.items():
        layer = "m3pin"
        canvas.box(layer, x - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)
        canvas.label(layer, x, y, net)

    os.makedirs(os.path.dirname(os.path.abspath(output_path)), exist_ok=True)
    layout.write(output_path)
    box = top.bbox()
    print(f"core: {len(devices)} devices in {len(rows)} rows, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


try:
    draw(SCHEMATIC, OUTPUT)
except (LayoutError, schematic.SchematicError) as error:
    print(f"layout/core.py: {error}", file=sys.stderr)
    sys.exit(1)

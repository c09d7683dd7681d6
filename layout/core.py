# ----------------------------------------------------------------------------
# layout/core.py   DA2-DA3 core drawn from its schematic
# ----------------------------------------------------------------------------
"""Draws the cell core of cells/core.sp with the kit's PCells.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py \
        [-rd netlist=cells/core.sp] [-rd output=build/layout/core.gds]

Every size and connection is read from the schematic at run time. Devices of a
kind form sections (matched groups first), sections stand side by side in
lines, a routing channel runs between each two lines, and a channel router joins
the pins: Metal2 stubs, one Metal3 track per net and channel, Metal4 trunks
between channels.
"""
import itertools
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
    "topvia1": (125, 0), "tm1": (126, 0), "m3pin": (30, 2),
}
GRID = 0.005
WIRE = 0.24          # M2-M4 wires, narrow for little capacitance
PAD = 0.40           # via landing, above the 0.144 um2 minimum area
VIA = 0.19
PITCH = 0.70         # tracks and trunks
MOS_GAP = 1.20       # active to active inside a section
SECTION_GAP = 3.00   # between sections of a line
GROUP_GAP = 2.40     # between matched groups
RES_GAP = 0.60       # SalBlock to SalBlock
CAP_GAP = 2.40       # Metal5 plate to plate
RES_UNIT_MIN = 0.50  # narrowest rppd unit (Rppd.a)
CAP_UNIT_MAX = 700.0 # largest MIM unit in um2
RING = 1.0           # guard ring width
RING_MARGIN = 2.0
PORT_REACH = 2.0     # port stubs beyond the ring
SHIELD = "shield"    # reach of a grounded track between two signal levels
SIGNAL_LEVELS = {}   # net: 0 for the core's input, one more for each stage passed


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
    def __init__(self, net, x, y, side, group=None):
        self.net, self.x, self.y, self.side = net, snap(x), snap(y), side
        self.group = group      # transistor group that may turn as a whole


class Section:
    """Devices of one kind, drawn in a cell of their own with pins facing a side.

    Sections stand side by side in lines; flip turns a section upside down.
    """

    def __init__(self, name, layout):
        self.name = name
        self.cell = layout.create_cell(f"section_{name}")
        self.canvas = Canvas(layout, self.cell)
        self.pins = []
        self.m4 = []          # Metal4 obstacles for trunks
        self.height = 0.0
        self.flip = False
        self.turn = set()     # groups to face the other way when the section is redrawn
        self.redraw = None    # redraws the section with its groups turned
        self.x0 = 0.0
        self.y0 = 0.0

    def pin(self, net, x, y, side):
        self.pins.append(Pin(net, x, y, side))

    def to_global(self, y):
        return snap(self.y0 + (self.height - y if self.flip else y))

    def global_side(self, side, group=None):
        if group in self.turn:
            side = {"up": "down", "down": "up"}[side]
        return {"up": "down", "down": "up"}[side] if self.flip else side

    def local_bounds(self):
        box = self.cell.bbox()
        return box.left / 1000, box.right / 1000

    def bounds(self):
        left, right = self.local_bounds()
        return snap(self.x0 + left), snap(self.x0 + right)


class Line:
    """Sections side by side between two routing channels."""

    def __init__(self, sections):
        self.sections = sections
        self.height = max(section.height for section in sections)
        self.y0 = 0.0
        widths = [section.local_bounds() for section in sections]
        total = sum(right - left for left, right in widths) + SECTION_GAP * (len(sections) - 1)
        x = -total / 2
        for section, (left, right) in zip(sections, widths):
            section.x0 = snap(x - left)
            x += right - left + SECTION_GAP

    def place_at(self, y0):
        self.y0 = y0
        for section in self.sections:
            section.y0 = snap(y0 + (self.height - section.height) / 2)

    def pins(self):
        """Pins in the core's frame, sides as the sections and groups face."""
        return [Pin(pin.net, section.x0 + pin.x, section.to_global(pin.y), section.global_side(pin.side, pin.group))
                for section in self.sections for pin in section.pins]

    def bounds(self):
        ranges = [section.bounds() for section in self.sections]
        return min(r[0] for r in ranges), max(r[1] for r in ranges)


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
# transistor sections
# ============================================================================
TAP_LOW, TAP_HIGH = 0.50, 1.30     # substrate or well strip in the section frame
ACTIVE_BOTTOM = 2.90               # lowest active edge in the section frame


def mos_section(name, layout, kit, slots, vss, well_net=None, turned=()):
    """slots: list of (device, terminals, width, fingers, group) or None for a group gap.

    Section frame: a unit's source and drain pins face down and its gate pin up,
    or the other way round for the units of a group in turned.
    """
    section = Section(name, layout)
    canvas = section.canvas
    pmos = well_net is not None
    placed, x = [], 0.0
    for slot in slots:
        if slot is None:
            x += GROUP_GAP - MOS_GAP
            continue
        device, terminals, width, fingers, group = slot
        kind = "pmosHV" if device.model == "sg13_hv_pmos" else "nmosHV"
        pcell = kit.cell(kind, w=text_value(width), l=text_value(device.sizes["l"]), ng=str(fingers))
        active = kit.boxes(pcell, "activ")
        left = min(box[0] for box in active)
        right = max(box[2] for box in active)
        placed.append((snap(x - left), device, terminals, pcell, group))
        x += right - left + MOS_GAP
    shift = snap(-(x - MOS_GAP) / 2)

    tallest = 0.0
    for offset, device, terminals, pcell, group in placed:
        if pmos and terminals["b"] != well_net:
            raise LayoutError(f"{device.name}: bulk {terminals['b']} differs from the well's {well_net}")
        if not pmos and terminals["b"] != vss:
            raise LayoutError(f"{device.name}: NMOS bulk {terminals['b']} is not the substrate {vss}")
        ux = offset + shift
        finger_width = max(box[3] for box in kit.boxes(pcell, "activ"))
        tallest = max(tallest, finger_width)
        base, top = ACTIVE_BOTTOM, ACTIVE_BOTTOM + finger_width
        turn = group in turned
        # a turned unit is mirrored about its active's middle
        y_of = (lambda y: snap(base + top - y)) if turn else (lambda y: y)
        box = lambda layer, x1, y1, x2, y2: canvas.box(layer, x1, y_of(y1), x2, y_of(y2))
        up, down = ("down", "up") if turn else ("up", "down")
        section.cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans(0, turn, nm(ux), nm(top if turn else base))))

        strips = kit.boxes(pcell, "m1")
        polys = kit.boxes(pcell, "poly")
        active = kit.boxes(pcell, "activ")
        left = ux + min(b[0] for b in active)
        right = ux + max(b[2] for b in active)
        center = snap((left + right) / 2)
        x_source, x_drain = snap(center - 0.45), snap(center + 0.45)

        # gate: poly bar beyond the active, contacts, Metal1 bar
        bar_left, bar_right = ux + polys[0][0], ux + polys[-1][2]
        for poly in polys:
            box("poly", ux + poly[0], top, ux + poly[2], top + 0.60)
        box("poly", bar_left, top + 0.30, bar_right, top + 0.60)
        count = max(1, int((bar_right - bar_left - 0.14 + 0.18) / 0.36))
        start = snap((bar_left + bar_right) / 2 - (count * 0.36 - 0.18) / 2)
        for index in range(count):
            box("cont", start + index * 0.36, top + 0.37, start + index * 0.36 + 0.16, top + 0.53)
        box("m1", bar_left, top + 0.30, bar_right, top + 0.60)
        x_gate = snap(min(max(center, bar_left + 0.15), bar_right - 0.15))
        canvas.square("via1", x_gate, y_of(top + 0.45), VIA)
        canvas.square("m2", x_gate, y_of(top + 0.45), PAD)
        section.pin(terminals["g"], x_gate, y_of(top + 0.45), up)

        # source: strips to a Metal1 bar on the other side of the active
        sources = [ux + (strip_[0] + strip_[2]) / 2 for strip_ in strips[0::2]]
        for source in strips[0::2]:
            box("m1", ux + source[0], base - 0.30, ux + source[2], base)
        box("m1", min(sources[0] - 0.08, x_source - PAD / 2), base - 0.60,
            max(sources[-1] + 0.08, x_source + PAD / 2), base - 0.30)
        canvas.square("via1", x_source, y_of(base - 0.45), VIA)
        canvas.square("m2", x_source, y_of(base - 0.45), PAD)
        section.pin(terminals["s"], x_source, y_of(base - 0.45), down)

        # drain: vias on the strips to a Metal2 bar across the active, near
        # the side the pin faces so that the stub stays short
        drains = [snap(ux + (d[0] + d[2]) / 2) for d in strips[1::2]]
        bar = y_of(snap(base + min(0.5, finger_width / 2)))
        for drain in drains:
            canvas.square("m1", drain, bar, PAD)
            canvas.square("via1", drain, bar, VIA)
        canvas.box("m2", min(drains + [x_drain]) - PAD / 2, bar - PAD / 2,
                   max(drains + [x_drain]) + PAD / 2, bar + PAD / 2)
        section.pin(terminals["d"], x_drain, bar, down)

    left, right = section.local_bounds()
    high = ACTIVE_BOTTOM + tallest
    canvas.box("thickox", left - 0.50, ACTIVE_BOTTOM - 0.90, right + 0.50, high + 0.90)
    tie_left, tie_right = left - 0.40, right + 0.40
    canvas.box("activ", tie_left, TAP_LOW, tie_right, TAP_HIGH)
    strip(canvas, tie_left, tie_right, TAP_LOW, TAP_HIGH)
    if pmos:
        # n-well over the section, its tie strip n+ because no pSD covers it
        canvas.box("nwell", left - 1.20, TAP_LOW - 0.70, right + 1.20, high + 1.40)
        section.height = snap(high + 2.20)
    else:
        canvas.box("psd", tie_left - 0.20, TAP_LOW - 0.20, tie_right + 0.20, TAP_HIGH + 0.20)
        section.height = snap(high + 1.40)

    # tie pins clear of every unit pin, whichever way a group faces
    middle = snap((TAP_LOW + TAP_HIGH) / 2)
    taken = [pin.x for pin in section.pins]
    free = [snap(tie_left + 0.6 + 0.4 * k) for k in range(int((tie_right - tie_left - 1.2) / 0.4) + 1)]
    free = [x for x in free if all(abs(x - other) >= PITCH for other in taken)]
    if not free:
        raise LayoutError(f"section {name}: no room for the tie strip's pin")
    for x_tie in sorted({free[0], free[len(free) // 2], free[-1]}):
        canvas.square("via1", x_tie, middle, VIA)
        canvas.square("m2", x_tie, middle, PAD)
        section.pin(well_net if pmos else vss, x_tie, middle, "down")
    for pin, slot in zip(section.pins, [p for p in placed for _ in range(3)]):
        pin.group = slot[4]
    return section


def strip(canvas, x1, x2, y1, y2):
    """Contacts and Metal1 along a tie strip of Activ."""
    count = int((x2 - x1 - 0.14 + 0.18) / 0.36)
    start = snap((x1 + x2) / 2 - (count * 0.36 - 0.18) / 2)
    middle = (y1 + y2) / 2
    for index in range(count):
        canvas.box("cont", start + index * 0.36, middle - 0.08, start + index * 0.36 + 0.16, middle + 0.08)
    canvas.box("m1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


# ============================================================================
# resistor sections
# ============================================================================
def resistor_section(name, layout, kit, groups):
    """groups: lists of (w, l, left net, right net) units, bottom up.

    Units are rppd bars lying flat, left ends aligned. Each head runs on Metal1
    to a pin that faces down, the pins stepping outward from unit to unit so
    that every stub passes the units below it clear of their pins.
    """
    section = Section(name, layout)
    canvas = section.canvas
    flat = [unit for group in groups for unit in group]
    width, length = max(flat, key=lambda unit: unit[1])[:2]
    longest = kit.boxes(kit.cell("rppd", w=text_value(width), l=text_value(length), b="0"), "m1")[-1][3]
    y = 0.8
    for index, (width, length, left_net, right_net) in enumerate(flat):
        pcell = kit.cell("rppd", w=text_value(width), l=text_value(length), b="0")
        # turned a quarter clockwise: the body runs from x = 0 to the length
        trans = pya.Trans(3, False, 0, nm(y + width + 0.2))
        section.cell.insert(pya.CellInstArray(pcell.cell_index(), trans))
        heads = []
        for head in kit.boxes(pcell, "m1"):
            moved = pya.Box(nm(head[0]), nm(head[1]), nm(head[2]), nm(head[3])).transformed(trans)
            heads.append((moved.left / 1000, moved.right / 1000))
        heads.sort()
        middle = snap(y + 0.2 + width / 2)
        x_left = snap(heads[0][0] - 0.6 - index * PITCH)
        x_right = snap(longest + 0.6 + index * PITCH)
        canvas.box("m1", x_left, middle - 0.15, heads[0][0] + 0.1, middle + 0.15)
        canvas.box("m1", heads[-1][1] - 0.1, middle - 0.15, x_right, middle + 0.15)
        for x, net in ((x_left, left_net), (x_right, right_net)):
            canvas.square("m1", x, middle, PAD)
            canvas.square("via1", x, middle, VIA)
            canvas.square("m2", x, middle, PAD)
            section.pin(net, x, middle, "down")
        y += width + 0.4 + RES_GAP
    section.height = snap(y + 0.2)
    return section


def resistor_units(device, parts):
    """Parallel units of one resistor, each of the full length: (w, l, left net, right net).

    Units in series would leave a node between two resistor models only; on
    such nodes the pulse bench's operating point failed at ff_cold with the
    extracted core.
    """
    width, length = device.sizes["w"], device.sizes["l"]
    if device.sizes.get("b", 0):
        raise LayoutError(f"{device.name}: rppd with b={device.sizes['b']:g}; the layout draws straight bars (b=0)")
    unit = snap(width / parts)
    if abs(unit * parts - width) > 0.001 * width:
        raise LayoutError(f"{device.name}: w={width} um does not split into {parts} units on the 5 nm grid")
    return [(unit, length, device.terminals["plus"], device.terminals["minus"])] * parts


# ============================================================================
# capacitor sections
# ============================================================================
def capacitor_section(name, layout, kit, units):
    """units: (side, top-plate net, bottom-plate net, cell width) for each MIM, left to right.

    Section frame: both plates reach pins that face down.
    """
    section = Section(name, layout)
    canvas = section.canvas
    base = 3.4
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
        y_bottom = snap(base - 1.6)
        canvas.box("m5", x_bottom - 0.5, y_bottom - 0.5, x_bottom + 0.5, base - 0.6)
        for level in (4, 3, 2):
            canvas.via(level, x_bottom, y_bottom)
        section.pin(bottom_net, x_bottom, y_bottom, "down")
        section.m4.append((x_bottom - PAD / 2, y_bottom - PAD / 2, x_bottom + PAD / 2, y_bottom + PAD / 2))

        # top plate: TopMetal1 strap to a TopVia1 on a Metal5 island, then a via stack beside it
        x_top = snap(ux + side * 0.7)
        y_top = snap(base - 2.5)
        canvas.box("tm1", x_top - 0.85, base - 2.25, x_top + 0.85, base + min(2.0, side / 2))
        canvas.box("m5", x_top - 0.4, y_top - 0.4, x_top + 0.4, base - 0.95)
        canvas.square("topvia1", x_top, base - 1.5, 0.42)
        for level in (4, 3, 2):
            canvas.via(level, x_top, y_top)
        section.pin(top_net, x_top, y_top, "down")
        section.m4.append((x_top - PAD / 2, y_top - PAD / 2, x_top + PAD / 2, y_top + PAD / 2))
        x += cell + CAP_GAP
    section.height = snap(highest + 1.2)
    return section


def cap_split(device, count=None):
    """Equal square units of one MIM: (side, count)."""
    area = device.sizes["w"] * device.sizes["l"]
    if count is None:
        count = max(1, math.ceil(area / CAP_UNIT_MAX))
    side = round(math.sqrt(area / count) / 0.01) * 0.01
    if abs(side * side * count - area) > 0.002 * area:
        raise LayoutError(f"{device.name}: {area:.1f} um2 does not split into {count} squares")
    return round(side, 2), count


def centroid_array(caps, columns_max=6):
    """Common-centroid grid of matched MIM units: list of rows of (device, side).

    Units of each capacitor sit in pairs mirrored through the array's centre;
    the capacitor with fewer units takes the positions nearest the centre.
    """
    needs = sorted(((count, device, side) for device, side, count in caps), key=lambda item: (item[0], item[1].name))
    total = sum(count for count, _, _ in needs)
    rows = 1 if total <= columns_max else 2 if total <= 4 * columns_max else 4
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


def route(canvas, lines, ports, vss, ring_x):
    """Channels between the lines, one track per net and side; trunks on Metal4.

    ring_x: the guard ring's left Metal2 column, its right one, then the cell's
    left and right edges where the ports end.
    """
    # pins and channel heights depend on x only, so lines are placed after
    count = len(lines) + 1
    local = [line.pins() for line in lines]
    for line, pins in zip(lines, local):
        for side in ("up", "down"):
            xs = sorted(pin.x for pin in pins if pin.side == side)
            for a, b in zip(xs, xs[1:]):
                if b - a < PITCH - 0.001:
                    names = "+".join(section.name for section in line.sections)
                    raise LayoutError(f"line {names}: pins at {a} and {b} um are closer than the {PITCH} um pitch")
    channels = channel_plan(local)
    # heights: channel, line, channel, line ...
    y = 0.0
    track_of, all_tracks, shields = {}, [], []
    for index in range(count):
        placed = []
        for position, (net, reach) in enumerate(channels[index]):
            track = Track(net if reach != SHIELD else vss, index)
            track.y = snap(y + PITCH * (position + 1))
            placed.append(track)
            if reach == SHIELD:
                shields.append((track, placed, position))
            else:
                track_of[(index, net, reach)] = track
                all_tracks.append(track)
        y += max(2.0, PITCH * (len(channels[index]) + 1))
        if index < len(lines):
            lines[index].place_at(snap(y))
            y += lines[index].height

    # stubs on Metal2 from each pin to its track
    for index, line in enumerate(lines):
        for pin in line.pins():
            channel = index + 1 if pin.side == "up" else index
            track = (track_of.get((channel, pin.net, "both"))
                     or track_of[(channel, pin.net, "low" if pin.side == "up" else "high")])
            canvas.box("m2", pin.x - WIRE / 2, min(pin.y, track.y), pin.x + WIRE / 2, max(pin.y, track.y))
            canvas.via(2, pin.x, track.y)
            track.xs.append(pin.x)

    # trunks on Metal4 for nets with more than one track
    by_net = {}
    for track in all_tracks:
        by_net.setdefault(track.net, []).append(track)
    obstacles = []
    for line in lines:
        for section in line.sections:
            for x1, y1, x2, y2 in section.m4:
                ys = sorted((section.to_global(y1), section.to_global(y2)))
                obstacles.append((section.x0 + x1, ys[0], section.x0 + x2, ys[1]))
    lefts, rights = zip(*(line.bounds() for line in lines))
    x_low, x_high = min(lefts), max(rights)
    trunks = []
    for net in sorted(by_net, key=lambda n: (-len(by_net[n]), n)):
        tracks = by_net[net]
        if net == vss:
            # every substrate track ends on the guard ring
            for track in tracks:
                track.xs.append(ring_x[0])
                canvas.via(2, ring_x[0], track.y)
            continue
        if len(tracks) < 2:
            continue
        y1, y2 = min(t.y for t in tracks), max(t.y for t in tracks)
        xs = [x for t in tracks for x in t.xs]
        x = free_column(snap(sum(xs) / len(xs)), y1, y2, trunks, obstacles, x_low, x_high, net)
        trunks.append((x, y1, y2, SIGNAL_LEVELS.get(net)))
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

    # shields span their neighbours and end on the guard ring
    for track, placed, position in shields:
        neighbours = [placed[position - 1]] + ([placed[position + 1]] if position + 1 < len(placed) else [])
        track.xs = [min(min(n.xs) for n in neighbours), max(max(n.xs) for n in neighbours), ring_x[0]]
        canvas.via(2, ring_x[0], track.y)
        all_tracks.append(track)

    for track in all_tracks:
        canvas.box("m3", min(track.xs) - PAD / 2, track.y - WIRE / 2, max(track.xs) + PAD / 2, track.y + WIRE / 2)
        # landings closer than a notch allows are joined at full width
        xs = sorted(set(track.xs))
        for a, b in zip(xs, xs[1:]):
            if b - a < PAD + 0.6:
                canvas.box("m3", a, track.y - PAD / 2, b, track.y + PAD / 2)
    return y, edges, len(all_tracks), len(trunks)


def channel_plan(local):
    """Tracks of each channel from the pins of each line: (net, reach) bottom up.

    reach is low for a net met only from the line under the channel, high for
    one met only from over it, both for a shared middle track.
    """
    count = len(local) + 1
    below = [[] for _ in range(count)]     # pins reaching channel i from the line under it
    above = [[] for _ in range(count)]     # from the line over it
    for index, pins in enumerate(local):
        for pin in pins:
            (below[index + 1] if pin.side == "up" else above[index]).append(pin)
    channels = []
    for index in range(count):
        low_nets = {pin.net for pin in below[index]}
        high_nets = {pin.net for pin in above[index]}
        # a net on both sides takes one middle track where the stubs allow it
        order = vertical_order(sorted(low_nets & high_nets), below[index], above[index])
        # signal levels kept together, the lowest level away from the middle
        lower = sorted(low_nets - set(order), key=lambda net: (-SIGNAL_LEVELS.get(net, -1), mean_x(below[index], net)))
        upper = sorted(high_nets - set(order), key=lambda net: (SIGNAL_LEVELS.get(net, 99), mean_x(above[index], net)))
        tracks = ([(net, "low") for net in lower] + [(net, "both") for net in order]
                  + [(net, "high") for net in upper])
        # a grounded track between neighbours of different signal levels
        shielded = tracks[:1]
        for previous, track in zip(tracks, tracks[1:]):
            a, b = SIGNAL_LEVELS.get(previous[0]), SIGNAL_LEVELS.get(track[0])
            if a is not None and b is not None and a != b:
                shielded.append((None, SHIELD))
            shielded.append(track)
        channels.append(shielded)
    return channels


def spans(lines, skip):
    """Sum of the horizontal extents of the nets' pins, ten times for a signal net."""
    extent = {}
    for line in lines:
        for section in line.sections:
            for pin in section.pins:
                if pin.net not in skip:
                    x = section.x0 + pin.x
                    low, high = extent.get(pin.net, (x, x))
                    extent[pin.net] = (min(low, x), max(high, x))
    return sum((10 if net in SIGNAL_LEVELS else 1) * (high - low) for net, (low, high) in extent.items())


def arrange(lines, vss):
    """Order of the sections in each line with the shortest nets."""
    skip = {vss}
    for index, line in enumerate(lines):
        if len(line.sections) < 2 or len(line.sections) > 6:
            continue
        best = None
        for order in itertools.permutations(line.sections):
            lines[index] = Line(list(order))
            cost = spans(lines, skip)
            if best is None or cost < best[0] - 1e-6:
                best = (cost, list(order))
        lines[index] = Line(best[1])


def orient(lines):
    """Flips of the sections and turns of the transistor groups by greedy
    search. Each track counts, each channel past the first that a net needs
    counts once more (ten times for a signal net), and so does each 7 um of
    signal wiring."""
    sections = [section for line in lines for section in line.sections]
    choices = [(section, None) for section in sections]
    choices += [(section, group) for section in sections
                for group in sorted({pin.group for pin in section.pins if pin.group is not None})]

    def state(choice):
        section, group = choice
        return section.flip if group is None else group in section.turn

    def toggle(choice):
        section, group = choice
        if group is None:
            section.flip = not section.flip
        else:
            section.turn ^= {group}

    def cost():
        local = [line.pins() for line in lines]
        channels = channel_plan(local)
        place, spread = {}, {}
        for index, tracks in enumerate(channels):
            for position, (net, reach) in enumerate(tracks):
                place[(index, net, reach)] = (position, len(tracks))
                if reach != SHIELD:
                    spread.setdefault(net, set()).add(index)
        # signal wiring in um: stubs inside the line and across the channel, tracks
        wire, extent = 0.0, {}
        for index, line in enumerate(lines):
            for section in line.sections:
                margin = (line.height - section.height) / 2
                for pin in section.pins:
                    if pin.net not in SIGNAL_LEVELS:
                        continue
                    side = section.global_side(pin.side, pin.group)
                    y = margin + (section.height - pin.y if section.flip else pin.y)
                    channel = index + 1 if side == "up" else index
                    position, count = (place.get((channel, pin.net, "both"))
                                       or place[(channel, pin.net, "low" if side == "up" else "high")])
                    wire += (line.height - y if side == "up" else y)
                    wire += PITCH * (position + 1 if side == "up" else count - position)
                    x = section.x0 + pin.x
                    low, high = extent.get((channel, pin.net), (x, x))
                    extent[(channel, pin.net)] = (min(low, x), max(high, x))
        wire += sum(high - low for low, high in extent.values())
        return sum(len(tracks) for tracks in channels) + sum(
            (10 if net in SIGNAL_LEVELS else 1) * (len(used) - 1) for net, used in spread.items()) + 0.15 * wire

    best = None
    for start in (False, True):
        for section in sections:
            section.flip, section.turn = start, set()
        current = cost()
        for _ in range(20):
            improved = False
            for choice in choices:
                toggle(choice)
                trial = cost()
                if trial < current - 1e-9:
                    current, improved = trial, True
                else:
                    toggle(choice)
            if not improved:
                break
        if best is None or current < best[0]:
            best = (current, [state(choice) for choice in choices])
    for section in sections:
        section.flip, section.turn = False, set()
    for choice, value in zip(choices, best[1]):
        if value:
            toggle(choice)
    return best[0]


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
    """Nearest Metal4 column to wanted that no trunk or obstacle occupies.

    A trunk keeps one free column to a trunk of another signal level beside it.
    """
    mirrored = net.endswith(("n", "N"))
    level = SIGNAL_LEVELS.get(net)
    for step in range(0, 4000):
        for sign in ((-1, 1) if mirrored else (1, -1)):
            x = snap(wanted + sign * step * PITCH / 2)
            if not x_low <= x <= x_high:
                continue
            if any(abs(x - tx) < (2 * PITCH if level is not None and other not in (None, level) else PITCH) - 0.001
                   and ty1 - PITCH < y2 and y1 < ty2 + PITCH for tx, ty1, ty2, other in trunks):
                continue
            if any(ox1 - 0.45 < x < ox2 + 0.45 and oy1 - 0.5 < y2 and y1 < oy2 + 0.5 for ox1, oy1, ox2, oy2 in obstacles):
                continue
            return x
    raise LayoutError(f"no free Metal4 column for the trunk of {net}")


# ============================================================================
# the core
# ============================================================================
def plan(devices, ports):
    """Sections from the netlist: per stage the transistors, then the resistors;
    then the p-channel section and the capacitors. Returns (kind, name, content)
    for each section, the substrate net and the signal levels of the nets."""
    vss = "VSS" if "VSS" in ports else None
    if vss is None:
        raise LayoutError("the core has no VSS port for its substrate")
    stages = []
    for device in devices:
        if device.path[0] not in stages:
            stages.append(device.path[0])
    unplaced = {device.name for device in devices}
    sections = []
    pmos_slots = []
    levels = {}
    # capacitors: matched ones split into a common-centroid array, the rest in a section
    caps = [d for d in devices if d.model == "cap_cmim"]
    cap_sections = []
    # the floating MIMs inside a stage (pole-zero and shaper capacitors) are matched
    inner = lambda d, net: net.startswith(d.path[0] + "_")
    matched = [d for d in caps if inner(d, d.terminals["plus"]) and inner(d, d.terminals["minus"])]
    others = [d for d in caps if d not in matched]
    for device in others:
        side, count = cap_split(device)
        units = [(side, device.terminals["plus"], device.terminals["minus"], side)] * count
        cap_sections.append(("cap", device.name.replace(".", "_"), units))
    if matched:
        smallest = min(d.sizes["w"] * d.sizes["l"] for d in matched)
        unit = smallest / (2 * max(1, math.ceil(smallest / (2 * CAP_UNIT_MAX))))
        split = []
        for device in matched:
            count = max(2, 2 * round(device.sizes["w"] * device.sizes["l"] / unit / 2))
            side, count = cap_split(device, count)
            split.append((device, side, count))
        grid = centroid_array(split)
        cell = max(side for _, side, _ in split)
        for index, line in enumerate(grid):
            units = [(side, d.terminals["plus"], d.terminals["minus"], cell) for d, side in line]
            cap_sections.append(("cap", f"centroid{index}", units))

    for device in caps:
        unplaced.discard(device.name)
    # the array's width sets the width of the transistor sections
    width_max = max([100.0] + [sum(unit[3] + 1.2 + CAP_GAP for unit in units) for kind, _, units in cap_sections])

    for stage in stages:
        members = [d for d in devices if d.path[0] == stage]
        stage_ports = {net for d in members for net in d.terminals.values() if not net.startswith(stage + "_")}

        # transistors: input pair first, then the other pairs, then singles
        mos = [d for d in members if is_mos(d)]
        pairs, singles = pairs_of(mos)
        inputs = [p for p in pairs if p[0].terminals["g"] != p[1].terminals["g"]
                  and p[0].terminals["g"] in stage_ports and p[1].terminals["g"] in stage_ports]
        inputs.sort(key=lambda p: -p[0].sizes["w"])
        ordered = inputs[:1] + [p for p in pairs if p not in inputs[:1]]
        if inputs:
            # signal levels: a stage's input pair gates, then its drains one level on
            level = max([levels.get(d.terminals["g"], 0) for d in inputs[0]])
            for d in inputs[0]:
                levels.setdefault(d.terminals["g"], level)
                levels[d.terminals["d"]] = level + 1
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
        # groups on the stage's signal nets next to the input pair
        signal = lambda group: any(net in levels for slot in group for net in slot[1].values())
        groups = groups[:1] + sorted(groups[1:], key=lambda group: not signal(group))
        groups = [[slot + (f"{stage}/{index}",) for slot in group] for index, group in enumerate(groups)]
        nmos_groups = [g for g in groups if g[0][0].model == "sg13_hv_nmos"]
        pmos_groups = [g for g in groups if g[0][0].model == "sg13_hv_pmos"]
        for group in nmos_groups + pmos_groups:
            for slot in group:
                unplaced.discard(slot[0].name)
        sections += [("mos", f"{stage}_mos{index}", chunk) for index, chunk in enumerate(pack(nmos_groups, width_max))]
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
            parts = 2 if a.sizes["w"] / 2 >= RES_UNIT_MIN - 0.001 else 1
            ua, ub = resistor_units(a, parts), resistor_units(b, parts)
            rgroups.append([ua[0], ub[0], ub[1], ua[1]] if parts == 2 else [ua[0], ub[0]])
            unplaced -= {a.name, b.name}
        middle = []
        for device in rsingles:
            middle.append(resistor_units(device, 1))
            unplaced.discard(device.name)
        half = len(rgroups) // 2
        rgroups = rgroups[:half] + middle + rgroups[half:]
        if rgroups:
            first, last = rgroups[0][0], rgroups[-1][-1]
            rgroups = [[(first[0], first[1], vss, vss)]] + rgroups + [[(last[0], last[1], vss, vss)]]
            sections.append(("res", f"{stage}_res", rgroups))

    if pmos_slots:
        wells = {slot[0].terminals["b"] for group in pmos_slots for slot in group}
        if len(wells) != 1:
            raise LayoutError(f"p-channel bulks on several nets ({', '.join(sorted(wells))}) need wells of their own")
        slots = []
        for index, group in enumerate(pmos_slots):
            if slots:
                slots.append(None)
            slots += group
        sections.append(("pmos", "pmos", (slots, wells.pop())))

    sections += cap_sections

    if unplaced:
        raise LayoutError(f"no place for {', '.join(sorted(unplaced))}")
    return sections, vss, levels


def pack(groups, width_max):
    """Groups of transistor units into sections no wider than width_max."""
    def width(group):
        return sum(estimate(slot) for slot in group) + MOS_GAP * (len(group) - 1)

    chunks, current, used = [], [], 0.0
    for group in groups:
        needed = width(group) + (GROUP_GAP if current else 0)
        if current and used + needed > width_max:
            chunks.append(current)
            current, used = [], 0.0
            needed = width(group)
        current.append(group)
        used += needed
    if current:
        chunks.append(current)
    # the first group (the input pair) in the middle, the others alternating around it
    arranged = []
    for chunk in chunks:
        line = []
        for index, group in enumerate(chunk):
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
    device, _, width, fingers, _ = slot
    return fingers * (device.sizes["l"] + 0.38) + 0.30


def draw(schematic_path, output_path):
    ports, devices = schematic.flatten(schematic.read(schematic_path), TOP)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    kit = Kit(layout)

    specs, vss, levels = plan(devices, ports)
    SIGNAL_LEVELS.update(levels)
    sections = []
    for kind, name, content in specs:
        if kind in ("mos", "pmos"):
            slots, well = (content, None) if kind == "mos" else content
            redraw = (lambda turned, name=name, slots=slots, well=well:
                      mos_section(name, layout, kit, slots, vss, well_net=well, turned=turned))
            section = redraw(())
            section.redraw = redraw
        elif kind == "res":
            section = resistor_section(name, layout, kit, content)
        else:
            section = capacitor_section(name, layout, kit, content)
        sections.append(section)

    # lines a little wider than the widest section, each section in netlist
    # order in the first line with room; rows of the capacitor array stay whole
    width = lambda section: section.local_bounds()[1] - section.local_bounds()[0]
    widest = 1.1 * max(width(section) for section in sections)
    packed = []
    for section in sections:
        alone = section.name.startswith("centroid")
        for members in packed:
            if not alone and not members[0].name.startswith("centroid") \
                    and sum(width(s) + SECTION_GAP for s in members) + width(section) <= widest + 0.001:
                members.append(section)
                break
        else:
            packed.append([section])
    lines = [Line(members) for members in packed]
    arrange(lines, vss)

    # sections and transistor groups turned to need the fewest tracks, then redrawn
    orient(lines)
    for line in lines:
        for index, section in enumerate(line.sections):
            if section.turn:
                layout.delete_cell(section.cell.cell_index())
                redrawn = section.redraw(section.turn)
                redrawn.flip, redrawn.x0 = section.flip, section.x0
                line.sections[index] = redrawn

    # guard ring columns
    lefts, rights = zip(*(line.bounds() for line in lines))
    inner_left = snap(min(lefts) - RING_MARGIN - 2.0)
    inner_right = snap(max(rights) + RING_MARGIN + 2.0)
    ring_x = (snap(inner_left - RING / 2), snap(inner_right + RING / 2),
              snap(inner_left - RING - PORT_REACH), snap(inner_right + RING + PORT_REACH))
    sides = {port: ("right" if port.upper().startswith("OUT") else "left") for port in ports}
    height, edges, tracks, trunks = route(canvas, lines, sides, vss, ring_x)

    # sections into the core
    for line in lines:
        for section in line.sections:
            trans = pya.Trans(0, section.flip, nm(section.x0), nm(section.y0 + (section.height if section.flip else 0)))
            instance = top.insert(pya.CellInstArray(section.cell.cell_index(), trans))
            instance.flatten(1)
            layout.delete_cell(section.cell.cell_index())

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
        canvas.box("m3pin", x - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2)
        canvas.label("m3pin", x, y, net)

    os.makedirs(os.path.dirname(os.path.abspath(output_path)), exist_ok=True)
    layout.write(output_path)
    box = top.bbox()
    print(f"core: {len(devices)} devices, {len(sections)} sections in {len(lines)} lines, "
          f"{tracks} tracks, {trunks} trunks, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


try:
    draw(SCHEMATIC, OUTPUT)
except (LayoutError, schematic.SchematicError) as error:
    print(f"layout/core.py: {error}", file=sys.stderr)
    sys.exit(1)

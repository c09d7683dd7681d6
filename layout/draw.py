# ----------------------------------------------------------------------------
# layout/draw.py   drawing helpers shared by the cell scripts
# ----------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import schematic  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ============================================================================
# layers and rules
# ============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickox": (44, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2), "m5pin": (67, 2),
}
GRID = 0.005
VIA = 0.19           # Via1 to Via4 cut
PAD = 0.40           # landing of a via, above the 0.144 um2 metal minimum
CONTACT = 0.16
CONTACT_PITCH = 0.36


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def nm(value):
    return int(round(value * 1000))


def um(value):
    """A PCell length parameter, as the kit wants it: a string in um."""
    return f"{round(value, 4):g}u"


# ============================================================================
# drawing surface
# ============================================================================
class Drawing:
    """One top cell, the kit's PCells, and boxes, wires, vias and labels in um."""

    def __init__(self, top):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        if self.library is None:
            raise LayoutError("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
        self.cache = {}

    # ---------------------------------------------------------------- shapes
    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, width, points):
        """A Manhattan wire through points, each segment a box that overlaps the next by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"wire on {layer} from ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, pad=PAD):
        """Vias from metal level low up to level high (1-5) at one point, with landings on each level."""
        for level in range(low, high):
            self.square(f"via{level}", x, y, VIA)
            self.square(f"m{level}", x, y, pad)
            self.square(f"m{level + 1}", x, y, pad)

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts centred in a box, Metal1 over the box."""
        horizontal = (x2 - x1) >= (y2 - y1)
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = max(1, int((length - 0.14 + CONTACT_PITCH - CONTACT) / CONTACT_PITCH))
        start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT)) / 2
        for index in range(count):
            offset = snap(start + index * CONTACT_PITCH)
            if horizontal:
                self.box("cont", offset, (y1 + y2) / 2 - CONTACT / 2, offset + CONTACT, (y1 + y2) / 2 + CONTACT / 2)
            else:
                self.box("cont", (x1 + x2) / 2 - CONTACT / 2, offset, (x1 + x2) / 2 + CONTACT / 2, offset + CONTACT)
        self.box("m1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def label(self, level, x, y, net, size=PAD):
        """A port: a pin box and its name on metal level (1-5)."""
        self.square(f"m{level}pin", x, y, size)
        self.top.shapes(self.index[f"m{level}pin"]).insert(pya.Text(net, pya.Trans(nm(x), nm(y))))

    # ---------------------------------------------------------------- substrate
    def ring(self, x1, y1, x2, y2, width=1.0):
        """A substrate guard ring (p+ Activ, contacts, Metal1) whose inner edge is the box given."""
        sides = ((x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2))
        for left, bottom, right, top in sides:
            self.box("activ", left, bottom, right, top)
            self.box("psd", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        for left, bottom, right, top in sides[:2]:
            self.contacts(left + 0.2, bottom, right - 0.2, top)
        for left, bottom, right, top in sides[2:]:
            self.contacts(left, bottom + 0.4, right, top - 0.4)
        self.box("m1", x1 - width + 0.05, y1 - width + 0.05, x2 + width - 0.05, y1 - 0.05)
        self.box("m1", x1 - width + 0.05, y2 + 0.05, x2 + width - 0.05, y2 + width - 0.05)

    # ---------------------------------------------------------------- kit devices
    def pcell(self, name, **params):
        """The kit's PCell name with params (strings, as '2u'), drawn once for each set of values."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """An instance of cell with its origin at (x, y), turned by rotation quarters, mirrored about x first."""
        trans = pya.Trans(rotation, mirror, nm(x), nm(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer, trans=None):
        """Boxes (x1, y1, x2, y2) in um of one layer of a cell, moved by trans, sorted."""
        found = []
        shapes = cell.begin_shapes_rec(self.index[layer])
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                box = shape.bbox().transformed(shapes.trans())
                if trans is not None:
                    box = box.transformed(trans)
                found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes.next()
        return sorted(found)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        box = self.top.bbox()
        return box.width() / 1000, box.height() / 1000


# ============================================================================
# check against the schematic
# ============================================================================
def check_devices(schematic_path, top, drawn):
    """Compare the drawn devices with the schematic's: {instance path: (model, total w, l)}.

    drawn maps the schematic's instance path (as 'xda2.xinp') to the model and the
    total width (or, for a MIM, the area) that the placement table draws for it.
    """
    _, devices = schematic.flatten(schematic.read(schematic_path), top)
    wanted = {}
    for device in devices:
        size = device.sizes["w"] * device.sizes["l"] if device.model == "cap_cmim" else device.sizes["w"]
        wanted[device.name.lower()] = (device.model, round(size, 3), round(device.sizes["l"], 3))
    problems = []
    for name in sorted(set(wanted) | set(drawn)):
        if name not in drawn:
            problems.append(f"{name}: in the schematic, not drawn")
        elif name not in wanted:
            problems.append(f"{name}: drawn, not in the schematic")
        else:
            model, size, length = drawn[name]
            expected = wanted[name]
            if model != expected[0] or abs(size - expected[1]) > 0.001 * expected[1] \
                    or (model != "cap_cmim" and abs(length - expected[2]) > 0.001):
                problems.append(f"{name}: drawn {model} {size:g}/{length:g}, schematic {expected[0]} {expected[1]:g}/{expected[2]:g}")
    if problems:
        raise LayoutError("the layout differs from the schematic:\n  " + "\n  ".join(problems))
    return len(devices)

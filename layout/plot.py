# ----------------------------------------------------------------------------
# layout/plot.py   PNG of a drawn cell
# ----------------------------------------------------------------------------
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(ROOT, "build", "layout", "core.gds")
PNG = globals().get("png") or os.path.join(ROOT, "doc", "plots", "core_layout.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers worth seeing at this scale
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}

if not os.path.exists(GDS):
    print(f"layout/plot.py: no layout at {GDS}", file=sys.stderr)
    sys.exit(1)
if not os.path.exists(PROPERTIES):
    print(f"layout/plot.py: no layer properties at {PROPERTIES}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.bbox()
height = 1000
width = int(height * box.width() / box.height()) + 40
os.makedirs(os.path.dirname(os.path.abspath(PNG)), exist_ok=True)
view.save_image(PNG, width, height)
print(f"wrote {PNG} ({width} x {height})")

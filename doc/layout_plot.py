# writes doc/ring_layout.png from build/layout/ring.gds: klayout -b -r doc/layout_plot.py
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build/layout/ring.gds")
png = os.path.join(root, "doc/ring_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    raise SystemExit(f"{gds} not found: run make layout first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants and markers hide the devices in a small picture
hidden = {"nsdm", "psdm", "hvtp", "lvtn", "areaid", "npc", "pr", "boundary"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(word in node.name.lower() for word in hidden):
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

view.save_image(png, 900, 700)

box = view.cellview(0).cell.dbbox()
print(f"ring layout {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.0f} um2 by its bounding box")

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/buffer_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/buffer_core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 1400

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# The top metals would hide the devices, so the capacitors show as their MIM layer alone, without the kit's text and heat markers.
hidden = {(126, 0), (125, 0), (67, 0), (66, 0), (129, 0), (63, 0), (51, 0), (52, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

box = view.active_cellview().layout().top_cell().dbbox()
width = int(HEIGHT * (box.width() + 16) / (box.height() + 4))
view.zoom_box(box.enlarged(8, 2))
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, width, HEIGHT)
print("%s: %d x %d" % (PNG, width, HEIGHT))

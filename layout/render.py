"""Render the core's GDS to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# Markers that only the kit's own tools read would hide the devices
for layer in view.each_layer():
    if layer.source_layer in (63, 51, 52) or layer.source_datatype not in (0, 2):
        layer.visible = False

box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, WIDTH, height)
print(f"{PNG}: {WIDTH} x {height} px, {os.path.getsize(PNG) // 1024} kB")

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = root if root.rstrip("/").endswith("ihp-sg13g2") else os.path.join(root, "ihp-sg13g2")
HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "layout", "gvco_pair.gds")
PNG = os.path.join(HERE, "..", "doc", "img", "gvco_pair_layout.png")

# wells, diffusion, poly, resistor marker and the five metals, drawn flat
SHOWN = [(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"), False)
keep = set(SHOWN)
for node in view.each_layer():
    number = node.source_layer
    node.visible = (number, node.source_datatype) in keep
    if node.visible:
        node.dither_pattern = 1 if number in (31, 1) else 0
view.max_hier()
extent = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
width = 900
height = round(width * extent.height() / extent.width())
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, width, height, 1, 1, 0, extent, False)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")

# Generates doc/cendel_trimdac_layout.png from the trim DAC GDS (KLayout Python)
import os
import sys

import klayout.lay as lay

source = "build/layout/cendel_trimdac.gds"
target = "doc/cendel_trimdac_layout.png"
if not os.path.isfile(source):
    sys.exit(f"{source} not found: run the layout script first")

# Open the layout in the kit's colours
print(f"loading {source}")
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Hide implants, markers and text so the devices and wiring stay readable
hidden = {(7, 0), (14, 0), (28, 0), (44, 0), (52, 0), (111, 0), (189, 0), (189, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype == 25:
        node.visible = False

# Render at the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
width = 1100
height = max(200, round(width * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(target, width, height)
print(f"wrote {target} ({width} x {height}, {os.path.getsize(target) // 1024} kB)")

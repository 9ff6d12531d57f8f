# Generates doc/cendel_ota_layout.png from build/layout/cendel_ota.gds with KLayout
import os
import sys

import klayout.lay as lay

gds = "build/layout/cendel_ota.gds"
png = "doc/cendel_ota_layout.png"
if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: build the layout first")

# load the layout with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# hide the implant, marker and text layers so the wiring shows
hidden = {(14, 0), (7, 0), (28, 0), (44, 0), (111, 0), (52, 0), (189, 4), (189, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype == 25:
        node.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 900)
print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")

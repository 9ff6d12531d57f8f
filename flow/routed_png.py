# cendel_cal routed plot
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: routed_png.py GDS PNG WIDTH")
gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing")

# load the layout with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Hide the implants, wells, markers and text so that the cells and the routing show.
hidden = {(1, 0), (7, 0), (14, 0), (28, 0), (31, 0), (44, 0), (52, 0), (111, 0), (189, 0), (189, 4), (235, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in (2, 25):
        node.visible = False

# render at the block's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, round(width * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
size = os.path.getsize(png)
print(f"wrote {png} ({width} x {height}, {size // 1024} kB)")
if size > 150 * 1024:
    sys.exit(f"{png} is over 150 kB")

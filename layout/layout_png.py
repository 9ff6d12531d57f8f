# Generates doc/CELL_layout.png from build/layout/CELL.gds with KLayout: python3 layout/layout_png.py CELL WIDTH
import os
import sys

import klayout.lay as lay

# implant, marker and text layers, hidden so the devices and wiring show
CELL_HIDDEN = {(7, 0), (14, 0), (28, 0), (44, 0), (52, 0), (111, 0), (189, 0), (189, 4)}


def render(gds, png, width, hidden, hidden_datatypes):
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing")

    # load the layout with the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # hide the given layers
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in hidden or node.source_datatype in hidden_datatypes:
            node.visible = False

    # render at the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    print(f"wrote {png} ({width} x {height}, {size // 1024} kB)")
    return size


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL WIDTH")
    cell, width = sys.argv[1], int(sys.argv[2])
    gds = f"build/layout/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: build the layout first")
    render(gds, f"doc/{cell}_layout.png", width, CELL_HIDDEN, {25})

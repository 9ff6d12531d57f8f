# cendel_cal routed plot
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from layout_png import render  # noqa: E402

# Hide the implants, wells, markers and text so that the cells and the routing show.
HIDDEN = {(1, 0), (7, 0), (14, 0), (28, 0), (31, 0), (44, 0), (52, 0), (111, 0), (189, 0), (189, 4), (235, 4)}

if len(sys.argv) != 4:
    sys.exit("usage: routed_png.py GDS PNG WIDTH")
gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
if render(gds, png, width, HIDDEN, {2, 25}) > 150 * 1024:
    sys.exit(f"{png} is over 150 kB")

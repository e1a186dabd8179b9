#!/usr/bin/env python3
# Core layout pictures
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Show the MIM plates as outlines and hide via3, so that the rows under them stay visible.
OUTLINED = {(71, 20), (89, 44)}
HIDDEN = {(70, 44)}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        if key in HIDDEN:
            node.visible = False
        elif key in OUTLINED:
            node.dither_pattern = 1
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    for name in sys.argv[3:] or ["xo_amp", "xo_boost", "xo_det", "xo_ota"]:
        plot(folder / f"{name}.gds", target / f"layout_{name}.png")

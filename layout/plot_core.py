"""Draws doc/plots/core_layout.png from the layout that make layout builds.

Usage: $PYTHON_EXE layout/plot_core.py [GDS]; without GDS it takes build/layout/core.gds.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WIDTH = 480

# layer/datatype pairs drawn: wells, diffusion, poly, li1, metal1 to metal4 and the MIM
MIM = (89, 44)
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), MIM}


def built_layout():
    path = ROOT / "build" / "layout" / "core.gds"
    if not path.exists():
        sys.exit("no layout in build/layout: run make layout first")
    return path


def main(argv):
    path = Path(argv[0]) if argv else built_layout()
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
        if source == MIM:
            layer.fill_color, layer.frame_color, layer.dither_pattern = 0xe8d8a0, 0x806020, 0
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    view.save_image_with_options(str(ROOT / "doc" / "plots" / "core_layout.png"), WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1:])

"""Draws doc/plots/logic_layout.png from the routed sequencer that flow/run.sh leaves in build/flow.

Usage: $PYTHON_EXE flow/plot_layout.py [GDS]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "regfold_logic" / "base" / "6_final.gds"
WIDTH = 400

# layer/datatype pairs drawn: li1 and metal1 to metal5, no wells or fill cells' inner layers
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    path = Path(argv[0]) if argv else GDS
    if not path.is_file():
        sys.exit(f"no routed layout at {path}: run flow/run.sh first")
    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    output = ROOT / "doc" / "plots" / "logic_layout.png"
    view.save_image_with_options(str(output), WIDTH, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# The implants, markers and well would hide the devices, so only these layers are drawn.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44), (67, 20), (68, 20), (68, 44), (69, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell", default="keedac_dac_core")
    parser.add_argument("--out", default="doc/dac_layout.png")
    parser.add_argument("--height", type=int, default=900)
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    if not layout.has_cell(arguments.cell):
        raise SystemExit(f"{arguments.gds} has no cell {arguments.cell}")
    box = layout.cell(arguments.cell).dbbox()
    width = round(arguments.height * box.width() / box.height())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    view.load_layer_props(arguments.layers)
    view.add_missing_layers()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.select_cell(layout.cell(arguments.cell).cell_index(), index)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(arguments.out, width, arguments.height)
    print(f"wrote {arguments.out} ({Path(arguments.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()

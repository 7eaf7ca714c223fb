#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "slicer_bank.gds"
PNG = ROOT / "doc" / "img" / "slicer_bank_layout.png"
WIDTH = 1200

# Implant, marker and text layers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (81, 53), (86, 20), (66, 13), (235, 4), (236, 0)}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in (gds, properties):
        if not path.is_file():
            print(f"error: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer >= 0 and (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"wrote {png.relative_to(ROOT) if png.is_relative_to(ROOT) else png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

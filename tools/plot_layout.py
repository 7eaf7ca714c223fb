#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = [ROOT / "build" / "gds" / "slicer_bank.gds", ROOT / "build" / "gds" / "summer_tap.gds"]
PNG = ROOT / "doc" / "img" / "drawn_blocks.png"
WIDTH = 1200
GAP = 10.0      # um between the blocks

# Implant, marker and text layers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (81, 4), (81, 53), (86, 20), (66, 13), (235, 4), (236, 0)}


def side_by_side(paths):
    """One layout holding every block's top cell, placed left to right on a common baseline."""
    layout = db.Layout()
    top = layout.create_cell("drawn_blocks")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main(argv):
    png = Path(argv[1]) if len(argv) > 1 else PNG
    gds = [Path(p) for p in argv[2:]] or BLOCKS
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    for path in gds + [properties]:
        if not path.is_file():
            print(f"error: no file {path}", file=sys.stderr)
            return 1

    combined = ROOT / "build" / "gds" / "drawn_blocks.gds"
    layout = side_by_side(gds)
    layout.write(str(combined))

    view = lay.LayoutView()
    view.load_layout(str(combined))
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

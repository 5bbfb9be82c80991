#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")
# wells, implants and markers hide the devices under them at this scale
HIDDEN = {(64, 20), (64, 16), (64, 5), (93, 44), (94, 20), (95, 20), (78, 44), (81, 4), (81, 2), (235, 4)}


def main():
    parser = argparse.ArgumentParser(description="PNG of a built cell's layout")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LAYER_PROPERTIES).is_file():
        sys.exit("error: the kit's KLayout layer properties are not under PDK_ROOT")
    if not args.gds.is_file() or args.gds.stat().st_size == 0:
        sys.exit(f"error: no layout in {args.gds}")

    layout = db.Layout()
    layout.read(str(args.gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {args.gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        sys.exit(f"error: {tops[0].name} in {args.gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(Path(root) / LAYER_PROPERTIES))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"{args.png}: {tops[0].name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ============================================================================
# plot_sh_core.py: generates doc/sh_core_layout.png from the drawn core
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH  = 800
HIDDEN = ("areaid", "boundary", "prBoundary", "pwell", "text", "label", "pin", "net", "cut", "res", "short")


def main(argv):
    if len(argv) != 3:
        print("usage: plot_sh_core.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    layout_path, image_path = Path(argv[1]), Path(argv[2])
    if not layout_path.is_file():
        print(f"error: {layout_path} not found (run make layout)", file=sys.stderr)
        return 1

    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # drawn layers only, so the image shows devices and wiring
    for layer in view.each_layer():
        name = layer.name.lower()
        layer.visible = layer.visible and not any(word.lower() in name for word in HIDDEN)

    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.zoom_fit()
    view.save_image(str(image_path), WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

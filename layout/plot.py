"""Writes doc/images/BLOCK_layout.png for each drawn block named, from build/layout/BLOCK.gds."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# drawing layers only: markers, pins and heat layers would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (44, 0),
         (128, 0), (28, 0), (36, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)}


def picture(block, folder=Path("doc/images"), size=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(Path("build/layout") / f"{block}.gds"), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    scale = size / max(box.width(), box.height())
    width, height = max(120, int(box.width() * scale)), max(120, int(box.height() * scale))
    view.resize(width, height)
    view.zoom_fit()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{block}_layout.png"
    view.save_image(str(target), width, height)
    return target


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(picture(name))

#!/usr/bin/env python3
"""docs/core_layout.png: the drawn recava_core, from the GDS that layout/core.tcl writes.

    make layout && $PYTHON_EXE docs/core_layout.py      (needs KLayout's Python module)

Shows the wells, diffusion, poly, li and metals 1 to 4 with the kit's layer numbers (SKY130 GDS).
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/recava_core.gds"
OUT = ROOT / "docs/core_layout.png"
# (layer, datatype, name, fill colour, frame colour, dither pattern); drawn bottom up
LAYERS = [
    (64, 18, "dnwell", 0x9090ff, 0x4040c0, 1),
    (64, 20, "nwell", 0x80c0ff, 0x2060c0, 1),
    (122, 16, "pwell (islands)", 0xffd0a0, 0xc08040, 1),
    (65, 20, "diff", 0x40c040, 0x208020, 0),
    (65, 44, "tap", 0x80e080, 0x208020, 0),
    (66, 20, "poly", 0xff4040, 0xc00000, 0),
    (67, 20, "li", 0xc080ff, 0x8040c0, 5),
    (68, 20, "met1", 0x4060ff, 0x2030a0, 9),
    (69, 20, "met2", 0xff80c0, 0xc04080, 9),
    (70, 20, "met3", 0x40d0d0, 0x208080, 9),
    (71, 20, "met4", 0xd0d040, 0x808020, 9),
]


def main() -> int:
    if not GDS.is_file():
        print(f"core_layout: {GDS} is missing (make layout)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    ly = view.active_cellview().layout()
    for lnum, dt, name, fill, frame, dither in LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{lnum}/{dt}@1"
        lp.name = name
        lp.fill_color = fill
        lp.frame_color = frame
        lp.dither_pattern = dither
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    # the image takes the cell's aspect (1600 px wide), with a margin
    box = ly.top_cell().dbbox()
    height = max(300, int(1600 * box.height() / box.width() * 1.1))
    view.save_image(str(OUT), 1600, height)
    print(f"wrote {OUT} ({ly.top_cell().name}, {ly.top_cell().dbbox()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# render.py   PNG picture of the drawn array
# ---------------------------------------------------------------------------
"""Render build/layout/hr_array.gds to doc/hr_array_layout.png with KLayout.

Run with the Python that carries the klayout module: $PYTHON_EXE layout/render.py
"""

import os
import pathlib

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "hr_array.gds"
PNG = ROOT / "doc" / "hr_array_layout.png"

# The met3 plate and via3 cover every cell, so they are left out.
HIDDEN = {(70, 20), (70, 44)}


def main():
    properties = (pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
                  / "klayout" / "tech" / "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layer.next()

    view.zoom_fit()
    view.save_image_with_options(str(PNG), 1100, 680, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    main()

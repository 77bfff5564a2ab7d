#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# render.py  PNG of a drawn block for the documents
#-------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 640


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        raise FileNotFoundError(LAYER_PROPERTIES)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    cell_box = view.active_cellview().layout().top_cell().bbox()
    height_px = max(120, int(WIDTH_PX * cell_box.height() / cell_box.width()))
    view.resize(WIDTH_PX, height_px)
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, height_px)
    print(f"render: {gds} -> {png} ({WIDTH_PX} x {height_px})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py BLOCK.gds OUT.png")
    render(sys.argv[1], sys.argv[2])

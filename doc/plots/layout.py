"""Draws a layout plot in colour from a GDS (make layout-png)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# The metal5 shield covers the whole core, so it is drawn as an outline only.
OUTLINE_ONLY = {(72, 20)}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in OUTLINE_ONLY:
        node.dither_pattern = 1
        node.width = 2
        view.set_layer_properties(iterator, node)
    iterator.next()
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1200, 800, 0, 0, 0, db.DBox(), False)

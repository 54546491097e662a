"""Renders a drawn block to a PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# Markers of the kit's PCells would hide the drawing
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (8, 2), (5, 2), (31, 2), (10, 2), (30, 2)}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in hidden:
        node.visible = False
    iterator.next()

view.zoom_fit()
bbox = layout.top_cell().dbbox()
scale = 1200 / max(bbox.width(), bbox.height())
width, height = int(bbox.width() * scale) + 40, int(bbox.height() * scale) + 40
view.save_image(png, width, height)

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Implants, markers and fill-blocking layers hide the devices at this scale.
hidden = {(14, 0), (7, 0), (40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0), (32, 0)}
node = view.begin_layers()
while not node.at_end():
    properties = node.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(node, properties)
    node.next()

extent = view.active_cellview().layout().top_cell().dbbox().enlarged(4.0, 4.0)
width = 1600
height = int(width * extent.height() / extent.width())
view.save_image_with_options(png, width, height, 0, 0, 0, extent, False)

import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.max_hier()

# LAYERS
# layer, datatype, fill colour, dither pattern
shown = [(64, 20, 0x9bd4a0, 1), (65, 20, 0x4caf50, 0), (66, 20, 0xe53935, 0), (67, 20, 0x8e24aa, 2),
         (68, 20, 0x1e88e5, 2), (69, 20, 0xfb8c00, 3), (70, 20, 0x00897b, 3), (71, 20, 0x6d4c41, 3),
         (89, 44, 0x263238, 5)]
view.clear_layers()
for layer, datatype, colour, dither in shown:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()
view.save_image(png, 900, 700)

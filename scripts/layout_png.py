"""Render a GDS to a PNG with KLayout, drawing only the layers that show the floorplan."""
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    (1, 0): "#40b040",    # Activ
    (5, 0): "#d04040",    # GatPoly
    (31, 0): "#c8c8f0",   # NWell
    (128, 0): "#ff2020",  # PolyRes
    (8, 0): "#4060ff",    # Metal1
    (10, 0): "#c000c0",   # Metal2
    (30, 0): "#00a0a0",   # Metal3
    (50, 0): "#a08000",   # Metal4
    (67, 0): "#ff8000",   # Metal5
    (36, 0): "#505050",   # MIM
    (126, 0): "#806040",  # TopMetal1
}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    colour = COLOURS.get((properties.source_layer, properties.source_datatype))
    properties.visible = colour is not None
    if colour:
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
    view.set_layer_properties(layers, properties)
    layers.next()
view.zoom_fit()
view.save_image(png, 900, 1000)

"""Writes the picture of a drawn block for the documentation; the top cell is named as the GDS file."""

import pathlib
import sys

import klayout.lay as lay

source, target, layers = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(layers)
cellview = view.active_cellview()
cellview.cell = cellview.layout().cell(pathlib.Path(source).stem)

# fill patterns of the kit's layer table, less the implants and markers that hide the devices
hidden = {(14, 0), (28, 0), (52, 0), (111, 0), (189, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(target, 1200, 1000)

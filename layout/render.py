# klayout -zz -r layout/render.py -rd gds=build/layout/pump_core.gds -rd png=doc/pump_core_layout.png
import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# plates, their cuts and the metal4/metal5 straps as outlines, so that the switches show
outlined = {(126, 0), (67, 0), (36, 0), (129, 0), (66, 0), (50, 0), (49, 0)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if (properties.source_layer, properties.source_datatype) in outlined:
        properties.dither_pattern = 1
    layer.next()

box = view.cellview(0).layout().top_cell().dbbox()
width = 900
view.zoom_fit()
view.save_image(png, width, round(width * box.height() / box.width()) + 40)

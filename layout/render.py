"""A PNG of a drawn GDS with the kit's layer colours, for the datasheet: klayout -zz -r layout/render.py -rd gds=... -rd png=..."""

import os

import pya

KIT_LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# wells, diffusion, poly, the first four metals and the MIM, with the rest hidden so the plan reads
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(KIT_LAYERS)
for layer in view.each_layer():
    info = layer.source_layer, layer.source_datatype
    layer.visible = info in SHOWN
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 800)  # noqa: F821

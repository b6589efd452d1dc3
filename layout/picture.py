import os
import sys

import pya

# gds and png come from klayout's -rd options
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# keep the picture small: no fill patterns on the implant and marker layers
hidden = {"nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "text", "pr", "boundary"}
for layer in view.each_layer():
    name = layer.name.lower()
    if any(word in name for word in hidden):
        layer.visible = False

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 700)

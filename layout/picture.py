# Column picture
import os

import pya

GDS = "build/gds/column.gds"
PNG = "doc/column.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Render the drawn layers only, without text, so the picture stays small
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LAYERS)
view.max_hier()
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 240, 1600)
print("picture: wrote", PNG)

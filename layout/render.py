# Layout picture for the docs

import os
import pya

# Read the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Hide implants and markers, which cover the devices
hidden = {(14, 0), (7, 0), (16, 0), (44, 0), (36, 0), (129, 0), (25, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 720)
print(f"render: wrote {png}")

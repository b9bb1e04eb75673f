"""Layout picture of the drawn core."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown: n-well, diffusion, poly, local interconnect to metal 5, MIM plate
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44)}

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a picture small enough to commit
view.save_image(png, 900, 900)
print(f"plot: wrote {png}")

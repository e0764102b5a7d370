# wt_core picture
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# draw every level of the hierarchy with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide the marker and implant layers, which cover the devices
hidden = {(14, 0), (7, 21), (26, 0), (51, 0), (52, 0), (63, 0), (28, 0), (111, 0), (40, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

print(f"writing {png}")
view.save_image(png, 900, 720)

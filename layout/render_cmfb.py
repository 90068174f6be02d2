"""Render a GDS to a PNG with the kit's layer colours: render_cmfb.py IN.gds OUT.png [WIDTH HEIGHT]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 700)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
# markers and blocks hide the devices
hidden = {(189, 4), (111, 0), (52, 0), (28, 0), (14, 0), (7, 0), (99, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image(png, width, height)

import os
import sys

import klayout.lay as lay

# writes doc/layout.png from the built GDS, drawn with the kit's layer colours
source, picture = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# the PCells' own device names would cover the transistors
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer == 63:
        properties = layers.current().dup()
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

view.max_hier()
view.zoom_fit()
view.save_image(picture, 1300, 560)

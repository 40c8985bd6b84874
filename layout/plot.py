import os
import sys

import klayout.lay as lay

# writes doc/layout.png from the built GDS, drawn with the kit's layer colours
source, picture = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(picture, 1400, 1000)

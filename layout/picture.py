import os
import sys

import klayout.lay as lay

# doc/ota_layout.png and doc/durabiquad_layout.png are drawn by KLayout's LayoutView from the built GDS
# with the kit's layer colours, by `make picture`.
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 700)

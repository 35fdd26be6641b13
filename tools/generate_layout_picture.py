import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
height = int(sys.argv[4]) if len(sys.argv) > 4 else 600
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    sys.exit(f"{png}: no picture written")

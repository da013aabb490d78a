# Power cell picture
import os
import sys

import klayout.lay as lay

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"

# render the drawn cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(KIT + "/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(sys.argv[2], 1200, 280)
print("wrote %s" % sys.argv[2])

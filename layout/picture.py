# Draws a PNG of the core from build/gds/lna_core.gds with the kit's layer colours.
# Run with klayout -zz -r layout/picture.py -rd input=GDS -rd output=PNG (see the Makefile).

import os
import pya

view = pya.LayoutView()
view.load_layout(input)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(output, 720, 600)

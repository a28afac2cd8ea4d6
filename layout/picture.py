# picture of the drawn core in the kit's layer colours (make plots)

import os
import pya

view = pya.LayoutView()
view.load_layout(input)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(output, 720, 600)

# ----------------------------------------------------------------------------
# plot_slice.py : picture of the drawn slice for the datasheet
# ----------------------------------------------------------------------------
import os

import pya

SIZE = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, SIZE, SIZE)
print(f"wrote {png}")

# ============================================================================
# picture.py  KLayout render of the built column GDS to PNG
# ============================================================================

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()

# the column is tall and narrow, so it is drawn lying on its side
top = layout.top_cell()
top.flatten(True)
top.transform(pya.Trans(pya.Trans.R90))

view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1800, 200, 0, 0, 0, pya.DBox(), False)

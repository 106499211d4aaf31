# PNG of a GDS in the kit's colours: klayout -b -r layout/plot.py -rd gds=IN.gds -rd png=OUT.png [-rd size=PIXELS]
import os

import pya

pixels = int(globals().get("size", 1000))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the longer side gets the pixels, so a long block keeps its shape
box = view.cellview(0).layout().top_cell().dbbox()
ratio = box.height() / box.width()
width, height = (pixels, max(1, round(pixels * ratio))) if ratio < 1 else (max(1, round(pixels / ratio)), pixels)
view.save_image(png, width, height)

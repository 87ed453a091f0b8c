# ----------------------------------------------------------------------------
# png.py -- picture of a drawn cell for the documents
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG [-rd size=PIXELS]
# with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout

import os
import sys

import pya

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

gds = globals().get("gds")
png = globals().get("png")
size = int(globals().get("size", 640))
window = globals().get("window")
if not gds or not png:
    sys.exit("png.py: give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"png.py: {gds} is missing")

kit = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(kit):
    sys.exit(f"png.py: no layer properties at {kit}; set KLAYOUT_PATH to the kit's klayout folder")

# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# The top plate and its via hide everything beneath them, so they are drawn as outlines.
for layer in view.each_layer():
    if layer.source_layer in (125, 126, 129) and layer.source_datatype == 0:
        layer.dither_pattern = 1

# Size the picture to the top cell, or to a window of it in um (x1,y1,x2,y2),
# so that it carries no empty margin.
if window:
    box = pya.DBox(*[float(value) for value in window.split(",")])
else:
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.2, 0.2)
view.zoom_box(box)
height = max(1, round(size * box.height() / max(box.width(), 1e-9)))
view.save_image(png, size, height)
print(f"wrote {png} ({size} x {height})")

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw_layout.py    Picture of a GDS layout for the docs
# ----------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 1200
HEIGHT = 520

if len(sys.argv) != 3:
    sys.exit("usage: draw_layout.py LAYOUT.gds PICTURE.png")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit("draw_layout: no layout %s" % gds)

view = lay.LayoutView()
view.load_layout(gds)
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)

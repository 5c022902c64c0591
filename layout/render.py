"""Generates doc/det_core_layout.png from the drawn core: python3 layout/render.py GDS PNG [x1 y1 x2 y2]"""
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
if len(sys.argv) == 7:
    import klayout.db as db
    view.zoom_box(db.DBox(*(float(value) for value in sys.argv[3:7])))
else:
    view.zoom_fit()
view.save_image(target, 1600, 1100)

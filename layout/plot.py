import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
box = [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 7 else None

if not os.path.isfile(gds):
    sys.exit(f"plot: no layout at {gds}")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
if box:
    view.zoom_box(db.DBox(*box))
else:
    view.zoom_fit()
top = view.active_cellview().layout().top_cell().dbbox()
height = int(size * top.height() / top.width()) if not box else int(size * (box[3] - box[1]) / (box[2] - box[0]))
view.save_image(png, size, max(height, 200))

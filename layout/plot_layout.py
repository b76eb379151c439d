import os
import sys

import klayout.lay as lay

source, target = sys.argv[-2:] if len(sys.argv) > 2 else (os.environ["GDS"], os.environ["PNG"])
window = os.environ.get("WINDOW")
size = int(os.environ.get("SIZE", "1000"))

view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if window:
    import klayout.db as db
    view.zoom_box(db.DBox(*map(float, window.split(","))))
else:
    view.zoom_fit()
box = view.box()
view.save_image(target, size, int(size * box.height() / box.width()))

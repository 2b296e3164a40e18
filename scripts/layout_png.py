# layout_png.py: the small picture of the drawn core for the README and the datasheet.
# Writes doc/img/hawcs_core_layout.png from build/layout/hawcs_core.gds (`make layout-png`), in the kit's
# KLayout colours, all levels of the hierarchy shown, no labels or grid.
#   $PYTHON_EXE scripts/layout_png.py ?GDS? ?PNG? ?WIDTH?
# Runs in the Python that has the klayout module ($PYTHON_EXE); KLayout draws it, no display needed.
import os
import sys

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "hawcs_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "img", "hawcs_core_layout.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
# the picture keeps the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(round(width * box.height() / box.width()))
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, width, height)
print(f"layout_png.py: wrote {png} ({width} x {height} px) from {gds}")

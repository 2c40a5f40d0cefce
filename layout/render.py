# Layout pictures
#
# Writes doc/CELL_layout.png for every drawn cell in build/layout. The PNGs are
# generated: run `make layout-png` and commit the result.
# Run as: klayout -zz -r layout/render.py

import glob
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
cells = sorted(glob.glob(os.path.join(root, "build", "layout", "ciia_*.gds")))
if not cells:
    raise SystemExit("render: no GDS in build/layout; run make layout first")

for gds in cells:
    name = os.path.splitext(os.path.basename(gds))[0]
    png = os.path.join(root, "doc", f"{name}_layout.png")

    # Load the cell with the kit's colours
    print(f"render: reading {gds}")
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Size the picture to the cell's aspect
    box = view.cellview(0).cell.dbbox()
    height = 1000
    width = max(400, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    print(f"render: wrote {png} ({width} x {height})")

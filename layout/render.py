# Layout picture
#
# Writes doc/ciia_buffer_layout.png from build/layout/ciia_buffer.gds. The PNG is
# generated: run `make layout-png` and commit the result.
# Run as: klayout -zz -r layout/render.py

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "ciia_buffer.gds")
png = os.path.join(root, "doc", "ciia_buffer_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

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
height = 1400
width = max(400, int(height * box.width() / box.height()))
view.save_image(png, width, height)
print(f"render: wrote {png} ({width} x {height})")

# Cell layout picture
import os

import pya

# The GDS and PNG paths come in as gds and png from klayout -rd
source = globals()["gds"]
target = globals()["png"]
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
width = int(os.environ.get("PNG_WIDTH", "1200"))

# Load the GDS with the kit's layer colours
print(f"rendering {source}")
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(target, width, height)
print(f"wrote {target} ({width} x {height})")

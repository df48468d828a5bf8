# DAC core plot

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Show devices and routing, not implants or markers
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Render at about 3 pixels a micron
box = view.active_cellview().layout().top_cell().dbbox()
height = 900
width = int(height * box.width() / box.height())
view.resize(width, height)
view.zoom_box(box.enlarged(2.0, 2.0))
print("dac_core plot: %d x %d pixels" % (width, height))
view.save_image(PNG, width, height)
print("dac_core plot: %s, %d bytes" % (PNG, os.path.getsize(PNG)))

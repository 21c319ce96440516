# Preamplifier layout plot, generates doc/nagrin_preamp_layout.png

import os

import pya

GDS = globals().get("gds", "build/gds/nagrin_preamp.gds")
PNG = globals().get("png", "doc/nagrin_preamp_layout.png")
WIDTH = 1600

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# hide the PCells' marker layers
hidden = {(63, 0), (51, 0), (52, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

# size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG}: {WIDTH} x {height} pixels, {os.path.getsize(PNG) // 1024} kB")

import os
import pya

GDS = "build/gds/match_row.gds"
PNG = "doc/match_row.png"
# the row end, the first tie column and bits 11 and 10; the other cells repeat these two
WINDOW = pya.DBox(-0.1, -0.05, 23.2, 3.82)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    if layer.source_layer in (51, 63, 40):
        layer.visible = False
view.zoom_box(WINDOW)
view.save_image(PNG, 1400, 230)
print(f"wrote {PNG}")

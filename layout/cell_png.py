import os
import pya

GDS = "build/gds/match_row.gds"
PNG = "doc/tcam_cell_layout.png"
# one cell with the matchline pads that it shares at both edges
WINDOW = pya.DBox(-0.25, -0.05, 4.55, 3.82)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
cellview = view.active_cellview()
cellview.cell = cellview.layout().cell("tcam_cell")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(WINDOW)
view.save_image(PNG, 640, 510)
print(f"wrote {PNG}")

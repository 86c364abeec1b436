import os
import pya

CELLS = ("lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver")
PNG = "doc/line_drivers.png"

# the five drivers side by side as they sit under the row end; lp_driver is mostly empty on the left
layout = pya.Layout()
layout.dbu = 0.001
corner = layout.create_cell("corner")
x = 0
for name in CELLS:
    layout.read(f"build/gds/{name}.gds")
    cell = layout.cell(name)
    corner.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))
    x += cell.bbox().right

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    if layer.source_layer in (51, 63, 40):
        layer.visible = False
view.zoom_box(pya.DBox(3.3, -0.05, 13.4, 5.65))
view.save_image(PNG, 1400, 790)
print(f"wrote {PNG}")

import os
import pya

GDS = "build/gds/write_driver.gds"
PNG = "doc/write_driver.png"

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
view.zoom_box(pya.DBox(-0.05, -0.05, 4.35, 10.05))
view.save_image(PNG, 300, 690)
print(f"wrote {PNG}")

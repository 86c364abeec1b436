import os

import pya

# layers left out of every picture: text, pins and the marker layers over the whole cell
HIDDEN = (51, 63, 40)


def save(png, window, size, gds=None, layout=None, cell=None, hide=True):
    """A PNG of a GDS file or of a layout in memory, with the kit's colours, zoomed to window (um)."""
    view = pya.LayoutView()
    if gds is not None:
        view.load_layout(gds, True)
    else:
        view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    if cell is not None:
        cellview = view.active_cellview()
        cellview.cell = cellview.layout().cell(cell)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if hide:
        for layer in view.each_layer():
            if layer.source_layer in HIDDEN:
                layer.visible = False
    view.zoom_box(window)
    view.save_image(png, *size)
    print(f"wrote {png}")

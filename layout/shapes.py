import pya

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0)}
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout


class Drawing:
    """Boxes in nm into one layout cell, optionally mirrored about a vertical axis as well."""

    def __init__(self, layout, cell, mirror_x=None):
        self.layout = layout
        self.cell = cell
        self.mirror_x = mirror_x

    def box(self, name, x1, y1, x2, y2):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[name]))
        shapes.insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if self.mirror_x is not None:
            m = 2 * self.mirror_x
            shapes.insert(pya.Box(min(m - x1, m - x2), min(y1, y2), max(m - x1, m - x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square("cont", x, y, 80)

    def head(self, x, y, cover=True):
        """Contacted poly head, with its metal1 cover unless the caller draws its own."""
        self.square("gatpoly", x, y, 150)
        self.contact(x, y)
        if cover:
            self.box("metal1", x - 130, y - 80, x + 130, y + 80)

    def via(self, level, x, y):
        self.square(f"via{level}", x, y, 95)

    def label(self, metal, text, x1, y1, x2, y2):
        """Port: a pin shape and its text, in this cell."""
        self.cell.shapes(self.layout.layer(*PINS[metal])).insert(pya.Box(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(*TEXTS[metal])).insert(
            pya.Text(text, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))

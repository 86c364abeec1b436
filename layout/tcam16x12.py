import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout import floorplan as fp  # noqa: E402
from layout.shapes import PINS, TEXTS, new_layout  # noqa: E402

OUTPUT = "build/gds/tcam16x12.gds"
SOURCES = ["match_row", "sl_driver", "sl_ties", "write_driver", "write_ties", "wl_driver", "wl_ends", "ctrl_driver",
           "lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver"]
CORNER = ["lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver"]
WORDS = 16
BITS = 12

layout = new_layout()
for name in SOURCES:
    layout.read(f"build/gds/{name}.gds")
pin_layers = {layout.layer(*number) for number in PINS.values()}
text_layers = {layout.layer(*number) for number in TEXTS.values()}


def ports(name):
    """Port labels of a leaf, text: (metal, x, y); the leaf's own labels are then dropped, because
    they name its ports, not the array's."""
    cell = layout.cell(name)
    found = {}
    for metal, number in TEXTS.items():
        for shape in cell.shapes(layout.layer(*number)).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.text.x, shape.text.y)
    return found


leaf_ports = {name: ports(name) for name in ["match_row", "sl_driver", "write_driver", "wl_driver", "sl_end", "ctrl_driver"]
              + CORNER}
for cell in layout.each_cell():
    for index in pin_layers | text_layers:
        cell.shapes(index).clear()

top = layout.create_cell("tcam16x12")
labels = []


def place(name, trans):
    top.insert(pya.CellInstArray(layout.cell(name).cell_index(), trans))
    return trans


def port(name, trans, port_name, net):
    metal, x, y = leaf_ports[name][port_name]
    point = trans * pya.Point(x, y)
    labels.append((metal, net, point.x, point.y))


def column_trans(bit, y, flip):
    """A column's block at height y; flip mirrors it about a horizontal axis (the write strip)."""
    left = fp.COLUMN_X[bit]
    if bit in fp.MIRRORED:
        return pya.Trans(pya.Trans.R180 if flip else pya.Trans.M90, left + fp.CELL_PITCH, y)
    return pya.Trans(pya.Trans.M0 if flip else pya.Trans.R0, left, y)


# rows mirrored in pairs above the searchline strip, each with its wordline driver
array_bottom = fp.SL_STRIP_HEIGHT
for word in range(WORDS):
    if word % 2:
        trans = pya.Trans(pya.Trans.M0, 0, array_bottom + (word + 1) * fp.ROW_HEIGHT)
        driver = pya.Trans(pya.Trans.M0, fp.ROW_PITCH_WIDTH, array_bottom + (word + 1) * fp.ROW_HEIGHT)
    else:
        trans = pya.Trans(0, array_bottom + word * fp.ROW_HEIGHT)
        driver = pya.Trans(fp.ROW_PITCH_WIDTH, array_bottom + word * fp.ROW_HEIGHT)
    place("match_row", trans)
    place("wl_driver", driver)
    port("match_row", trans, "match", f"match_{word}")
    port("wl_driver", driver, "in", f"wl_in_{word}")
array_top = array_bottom + WORDS * fp.ROW_HEIGHT

# searchline strip and its corner below, write strip and its corner above
strip_top = array_top + fp.WR_STRIP_HEIGHT
for bit in range(BITS):
    port("sl_driver", place("sl_driver", column_trans(bit, 0, False)), "key", f"key_{bit}")
    trans = place("write_driver", column_trans(bit, strip_top, True))
    port("write_driver", trans, "wd1", f"wd1_{bit}")
    port("write_driver", trans, "wd0", f"wd0_{bit}")
for (left, width), kind in zip(fp.TIE_COLUMNS, ("tie", "tie_split", "tie")):
    place(f"sl_{kind}", pya.Trans(left, 0))
    place(f"write_{kind}", pya.Trans(pya.Trans.M0, left, strip_top))

x = 0
corner = {}
for name in CORNER:
    corner[name] = place(name, pya.Trans(x, 0))
    x += layout.cell(name).bbox().width()
if x != fp.ROW_END_WIDTH:
    raise SystemExit(f"tcam16x12: the corner drivers are {x} nm wide, the row end {fp.ROW_END_WIDTH} nm")
port("lp_driver", corner["lp_driver"], "in", "lp")
port("pch_main_driver", corner["pch_main_driver"], "in", "pch_main")
port("sl_en_main_driver", corner["sl_en_main_driver"], "in", "sl_en_main")
port("sl_en_pre_driver", corner["sl_en_pre_driver"], "in", "sl_en_pre")
port("pch_pre_driver", corner["pch_pre_driver"], "in", "pch_pre_b")
trans = place("ctrl_driver", pya.Trans(pya.Trans.M0, 0, strip_top))
port("ctrl_driver", trans, "in", "we")

# the wordline drivers' supply straps, with the strips' rails brought onto them at both ends
trans = place("sl_end", pya.Trans(fp.ROW_PITCH_WIDTH, 0))
place("write_end", pya.Trans(pya.Trans.M0, fp.ROW_PITCH_WIDTH, strip_top))
port("sl_end", trans, "vdd", "vdd")
port("sl_end", trans, "vss", "vss")

for metal, net, x, y in labels:
    top.shapes(layout.layer(*PINS[metal])).insert(pya.Box(x - 50, y - 50, x + 50, y + 50))
    top.shapes(layout.layer(*TEXTS[metal])).insert(pya.Text(net, pya.Trans(x, y)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.bbox()
print(f"tcam16x12: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um "
      f"({box.width() * box.height() / 1e6:.0f} um2), written to {OUTPUT}")

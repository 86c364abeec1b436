import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from floorplan import (RAIL, ROW_HEIGHT, SL_STRIP_HEIGHT, SL_VDD_RAIL, SL_VSS_RAIL, WL_TRACK, WR_STRIP_HEIGHT,
                       WR_VDD_RAIL, WR_VSS_RAIL)
from shapes import Drawing, new_layout

OUTPUT = "build/gds/wl_driver.gds"
ENDS_OUTPUT = "build/gds/wl_ends.gds"

# levels, from the vss rail up
N_TOP = 1830
P_BOTTOM = 2450
CHANNEL_Y = 2140
IN_Y = 1000
WELL_BOTTOM = 2140

# columns and gates: vdd/vss | mid | out | mid | vdd/vss | in | mid. The row's bit 0 reaches into the
# first 450 nm, so the devices start there.
COLUMNS = (600, 1110, 1620, 2130)
MID_GATES = (855, 1365)
IN_GATE = 1875
TIE_X = 2640
WIDTH = 3030

N_WIDTHS = (500, 500, 300)   # M4 as two fingers of 0.5 um, then M2
P_WIDTHS = (1000, 1000, 600)  # M3 as two fingers of 1.0 um, then M1

# The rows' rails meet only in this column, so each driver carries a Metal4 strap of each supply
# across its height, and the stacked drivers join every row pair's rails. The end cells below and
# above the column bring the driver strips' rails onto the same straps.
VDD_STRAP_X = 1620
VSS_STRAP_X = 2640
STRAP_HALF = 200


def contact_rows(low, high):
    count = max(1, (high - low - 140 + 180) // 340)
    first = (low + high) // 2 - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def diffusion(d, xs, widths, edge, upward):
    """Strips between the columns xs, sharing the edge y. Returns the contact rows of each column.
    Where the width steps, the wider strip runs 40 nm past the column to keep 0.23 um beyond its gate
    (Act.c), and the column's contacts stay within the narrower strip."""
    def span(width):
        return (edge, edge + width) if upward else (edge - width, edge)

    for index, width in enumerate(widths):
        left = xs[index] - (150 if index == 0 else 0)
        right = xs[index + 1] + (150 if index == len(widths) - 1 else 0)
        if index > 0 and width > widths[index - 1]:
            left -= 40
        if index < len(widths) - 1 and width > widths[index + 1]:
            right += 40
        low, high = span(width)
        d.box("activ", left, low, right, high)
    rows = []
    for index, x in enumerate(xs):
        narrow = min(widths[max(0, index - 1):index + 1])
        low, high = span(narrow)
        column_rows = contact_rows(low, high)
        for y in column_rows:
            d.contact(x, y)
        if len(column_rows) == 1:
            d.box("metal1", x - 130, column_rows[0] - 80, x + 130, column_rows[0] + 80)
        else:
            d.box("metal1", x - 80, column_rows[0] - 130, x + 80, column_rows[-1] + 130)
        rows.append(column_rows)
    return rows


def stack(d, x, y, edge):
    """Via stack from a metal1 pad up to a Metal4 strap. Its Metal2 and Metal3 pads reach the cell
    edge at y edge, where they meet those of the neighbour above or below."""
    d.box("metal1", x - 110, y - 150, x + 110, y + 150)
    for level in (1, 2, 3):
        d.via(level, x, y)
    for metal in ("metal2", "metal3"):
        d.box(metal, x - 145, edge, x + 145, edge + (500 if edge < y else -500))


def straps(d, height):
    for x in (VDD_STRAP_X, VSS_STRAP_X):
        d.box("metal4", x - STRAP_HALF, 0, x + STRAP_HALF, height)


layout = new_layout()
cell = layout.create_cell("wl_driver")
d = Drawing(layout, cell)

n_rows = diffusion(d, COLUMNS, N_WIDTHS, N_TOP, upward=False)
p_rows = diffusion(d, COLUMNS, P_WIDTHS, P_BOTTOM, upward=True)
n_low = N_TOP - max(N_WIDTHS) - 180
p_high = P_BOTTOM + max(P_WIDTHS) + 180

# rails and supply columns
d.box("metal1", 0, 0, WIDTH, RAIL)
d.box("metal1", 0, ROW_HEIGHT - RAIL, WIDTH, ROW_HEIGHT)
for x in (COLUMNS[0], COLUMNS[2]):
    d.box("metal1", x - 80, 0, x + 80, n_rows[COLUMNS.index(x)][-1])
    d.box("metal1", x - 80, p_rows[COLUMNS.index(x)][0], x + 80, ROW_HEIGHT)

# output stage gates and their head
for x in MID_GATES:
    d.box("gatpoly", x - 65, n_low, x + 65, p_high)
d.box("gatpoly", MID_GATES[0] - 65, CHANNEL_Y - 150, MID_GATES[1] + 65, CHANNEL_Y + 150)
d.head(COLUMNS[1], CHANNEL_Y)

# mid
mid_x = COLUMNS[3]
d.box("metal1", mid_x - 80, n_rows[3][0], mid_x + 80, p_rows[3][-1])
d.box("metal1", COLUMNS[1] - 130, CHANNEL_Y - 80, mid_x + 80, CHANNEL_Y + 80)

# input gate and the in pin
d.box("gatpoly", IN_GATE - 65, IN_Y - 65, IN_GATE + 65, P_BOTTOM + P_WIDTHS[2] + 180)
d.box("gatpoly", IN_GATE - 65, IN_Y - 150, mid_x, IN_Y + 150)
d.head(mid_x, IN_Y, cover=False)
d.square("metal1", mid_x, IN_Y, 150)
d.via(1, mid_x, IN_Y)
d.box("metal2", mid_x - 145, IN_Y - 100, WIDTH, IN_Y + 100)

# out to the wordline
out_x = COLUMNS[1]
n_out_y = n_rows[1][0]
p_out_y = p_rows[1][1]
for y in (n_out_y, p_out_y):
    d.box("metal1", out_x - 105, y - 145, out_x + 105, y + 145)
    d.via(1, out_x, y)
d.box("metal1", out_x - 105, n_out_y - 215, out_x + 105, n_out_y + 215)
wl_y = sum(WL_TRACK) // 2
d.box("metal2", out_x - 100, n_out_y - 145, out_x + 100, wl_y + 145)
d.via(2, out_x, wl_y)
d.box("metal3", 0, WL_TRACK[0], out_x + 145, WL_TRACK[1])

# substrate and n-well ties
d.box("activ", TIE_X - 170, 130, TIE_X + 170, 490)
d.box("psd", TIE_X - 250, 0, TIE_X + 250, 520)
d.contact(TIE_X, 310)
d.box("metal1", TIE_X - 80, 0, TIE_X + 80, 440)
d.box("activ", TIE_X - 150, 3110, TIE_X + 150, 3520)
d.contact(TIE_X, 3315)
d.box("metal1", TIE_X - 80, 3185, TIE_X + 80, ROW_HEIGHT)

# wells, continuing the row's at the left edge
d.box("nwell", 0, WELL_BOTTOM, WIDTH, ROW_HEIGHT)
d.box("psd", 0, WELL_BOTTOM, TIE_X - 180, ROW_HEIGHT)

# supply straps: vss from the substrate tie's metal, vdd from the supply column below the rail
straps(d, ROW_HEIGHT)
stack(d, VSS_STRAP_X, 300, 0)
stack(d, VDD_STRAP_X, ROW_HEIGHT - 300, ROW_HEIGHT)

d.label("metal3", "wl", 0, WL_TRACK[0], 400, WL_TRACK[1])
d.label("metal2", "in", WIDTH - 400, IN_Y - 100, WIDTH, IN_Y + 100)
d.label("metal1", "vss", 0, 0, WIDTH, RAIL)
d.label("metal1", "vdd", 0, ROW_HEIGHT - RAIL, WIDTH, ROW_HEIGHT)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = cell.bbox()
print(f"wl_driver: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, written to {OUTPUT}")

# end cells under and over the column: the driver strips' rails onto the straps
ends = new_layout()
for name, height, vdd_rail, vss_rail in (("sl_end", SL_STRIP_HEIGHT, SL_VDD_RAIL, SL_VSS_RAIL),
                                         ("write_end", WR_STRIP_HEIGHT, WR_VDD_RAIL, WR_VSS_RAIL)):
    end = ends.create_cell(name)
    e = Drawing(ends, end)
    e.box("metal1", 0, vdd_rail[0], WIDTH, vdd_rail[1])
    e.box("metal1", 0, vss_rail[0], WIDTH, vss_rail[1])
    straps(e, height)
    stack(e, VDD_STRAP_X, vdd_rail[0] + 150, 0)
    stack(e, VSS_STRAP_X, vss_rail[1] - 150, height)
    e.label("metal4", "vdd", VDD_STRAP_X - STRAP_HALF, 0, VDD_STRAP_X + STRAP_HALF, 400)
    e.label("metal4", "vss", VSS_STRAP_X - STRAP_HALF, 0, VSS_STRAP_X + STRAP_HALF, 400)
ends.write(ENDS_OUTPUT)
print(f"sl_end and write_end: {WIDTH / 1000:.3f} um wide, written to {ENDS_OUTPUT}")

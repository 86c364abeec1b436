import os
import sys

# klayout -r leaves the project root off the module path
sys.path.insert(0, os.getcwd())
from layout.floorplan import (BITLINE_X, CELL_PITCH, TIE_COLUMNS, WR_STRIP_HEIGHT, WR_TRACK_WE, WR_VDD_RAIL,
                              WR_VSS_RAIL)
from layout.shapes import Drawing, new_layout

DRIVER_GDS = "build/gds/write_driver.gds"
TIES_GDS = "build/gds/write_ties.gds"

# Every length in nm. The left half is drawn and mirrored about the centre line: wd1 drives bl1 and
# bl1b there, wd0 the mirrored bl0 and bl0b. The we inverter sits once on the centre line.
CENTRE = CELL_PITCH // 2
TOP = WR_STRIP_HEIGHT

# levels: input inverters (p under n), the bl1 stage (n under p) and the bl1b stage (p under n)
P_IN = (310, 910)
N_IN = (1530, 1830)
N_A = (2280, 3880)
P_A = (4500, 5500)
P_B = (6230, 7230)
N_B = (7850, 9450)
IN_P, IN_N = 600, 300      # input inverters, 2:1
NOR_P, NOR_N = 800, 300    # series pull-up, 2.7x the pull-down
OUT_P = 1000               # restores the bitline after the hold cycle, not timing-critical
OUT_N = 1600               # sinks a flipping cell's access current with the bitline near 0 at sf_cold
WELL_IN_TOP = 1220
WELL_AB = (4190, 7540)
GAP_IN_Y = 1220
VSS_Y = 2100
GAP_A_Y = 4190
LINK_Y = 5865
GAP_B_Y = 7540

# Stage columns, mirrored in each half so that the output sits under bl1b's stub. p: down | wd |
# we_b | vdd | out gate | out, with the series pair's middle uncontacted; n: vss | wd | down | we_b |
# vss | out gate | out. The p and n wd gates differ by 200 nm and meet in a jog between them.
DOWN_P_X, WD_P_X, WEB_X, SUPPLY_X, OUT_GATE_X, OUT_X = 560, 815, 1125, 1380, 1635, 1890
VSS_N_X, WD_N_X, DOWN_N_X = 360, 615, 870

# input inverters: wd1 in each half, we once on the centre line with its butted ties
WDB_IN_X, WD_IN_X, SUPPLY_IN_X = 460, 715, 980
WE_SUPPLY_X, WE_X, WEB_IN_X = 2000, 2255, 2510
TIE_IN = (1490, 1830)

# poly heads
WD_HEAD_X, WE_HEAD_X, OUT_HEAD_X, WEB_HEAD_X, WDB_HEAD_X = 800, 2145, 1545, 1240, 920

# metal2 and metal3 tracks of the left half: vdd, vss, wd1 below and wd1_b above, bl1 (metal3); we_b
# rises on metal3 at the centre. The vdd track keeps 0.21 um from the mirrored neighbour's.
VDD_TRACK = 205
VSS_TRACK = 615
WD_TRACK = 1025
BL_TRACK = 1740


def contact_rows(low, high):
    count = max(1, (high - low - 140 + 180) // 340)
    first = (low + high) // 2 - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def strip(d, terminals, widths, edge, upward):
    """Diffusion strips between terminals [(x, contacted)], sharing the edge y. Where the width steps,
    the wider strip runs 40 nm past the terminal, which keeps 0.23 um of it beyond its gate (Act.c), and
    the terminal is contacted across the narrower strip only. Returns the contact rows of each terminal."""
    def span(width):
        return (edge, edge + width) if upward else (edge - width, edge)

    xs = [x for x, _ in terminals]
    for gap, width in enumerate(widths):
        left = xs[gap] - (150 if gap == 0 else 40 if widths[gap - 1] < width else 0)
        right = xs[gap + 1] + (150 if gap == len(widths) - 1 else 40 if widths[gap + 1] < width else 0)
        low, high = span(width)
        d.box("activ", left, low, right, high)
    rows = []
    for index, (x, contacted) in enumerate(terminals):
        if not contacted:
            rows.append(None)
            continue
        column = contact_rows(*span(min(widths[max(0, index - 1):index + 1])))
        for y in column:
            d.contact(x, y)
        d.box("metal1", x - 80, column[0] - 130, x + 80, column[-1] + 130)
        rows.append(column)
    return rows


def gate(d, x, low, high):
    d.box("gatpoly", x - 65, low, x + 65, high)


def head(d, x, y):
    d.square("gatpoly", x, y, 150)
    d.contact(x, y)


def ntap(d, x1, y1, x2, y2):
    d.box("activ", x1, y1, x2, y2)
    d.contact((x1 + x2) // 2, (y1 + y2) // 2)


layout = new_layout()
driver = layout.create_cell("write_driver")
half = Drawing(layout, driver, mirror_x=CENTRE)
one = Drawing(layout, driver)

# input inverters of wd1: p over the vdd rail, n under the vss line
strip(half, [(WDB_IN_X, True), (SUPPLY_IN_X, True)], [IN_P], P_IN[0], upward=True)
strip(half, [(WDB_IN_X, True), (SUPPLY_IN_X, True)], [IN_N], N_IN[0], upward=True)
gate(half, WD_IN_X, P_IN[0] - 180, VSS_Y - 100)

# we inverter, once, with an n-well tie butted to its p source and a substrate tie to its n source
tie_x = (TIE_IN[0] + TIE_IN[1]) // 2
one.box("activ", TIE_IN[0], P_IN[0], WEB_IN_X + 150, P_IN[1])
one.box("activ", 1420, N_IN[0], WEB_IN_X + 150, N_IN[1])
for y in (610, 1680):
    for x in (tie_x, WE_SUPPLY_X, WEB_IN_X):
        one.contact(x, y)
gate(one, WE_X, P_IN[0] - 180, N_IN[1] + 180)

# stages
terminals_p = [(DOWN_P_X, True), (970, False), (SUPPLY_X, True), (OUT_X, True)]
terminals_n = [(VSS_N_X, True), (DOWN_N_X, True), (SUPPLY_X, True), (OUT_X, True)]
a_n = strip(half, terminals_n, [NOR_N, NOR_N, OUT_N], N_A[1], upward=False)
a_p = strip(half, terminals_p, [NOR_P, NOR_P, OUT_P], P_A[0], upward=True)
b_p = strip(half, terminals_p, [NOR_P, NOR_P, OUT_P], P_B[1], upward=False)
b_n = strip(half, terminals_n, [NOR_N, NOR_N, OUT_N], N_B[0], upward=True)

# gates: output gates, we_b straight through both stages, wd with its jogs
gate(half, OUT_GATE_X, N_A[0] - 180, P_A[1] + 180)
gate(half, OUT_GATE_X, P_B[0] - 180, N_B[1] + 180)
gate(half, WEB_X, N_A[1] - NOR_N - 180, N_B[0] + NOR_N + 180)
jog_in_y = 1965
half.box("gatpoly", WD_N_X - 65, jog_in_y - 65, WD_IN_X + 65, jog_in_y + 65)
gate(half, WD_N_X, jog_in_y - 65, GAP_A_Y + 65)
half.box("gatpoly", WD_N_X - 65, GAP_A_Y - 65, WD_P_X + 65, GAP_A_Y + 65)
gate(half, WD_P_X, GAP_A_Y - 65, P_A[0] + NOR_P + 180)
gate(half, WD_P_X, P_B[1] - NOR_P - 180, GAP_B_Y + 65)
half.box("gatpoly", WD_N_X - 65, GAP_B_Y - 65, WD_P_X + 65, GAP_B_Y + 65)

# heads: wd1 and we between the input devices, the output gates between the stages
wd_head_y = GAP_IN_Y - 40
head(half, WD_HEAD_X, wd_head_y)
head(one, WE_HEAD_X, GAP_IN_Y)
head(half, OUT_HEAD_X, GAP_A_Y)
head(half, OUT_HEAD_X, GAP_B_Y)

# wd1 pin up its track to its head; wd1_b from the input drains up the same track to the bl1b stage
half.box("metal2", WD_TRACK - 100, 0, WD_TRACK + 100, wd_head_y + 145)
half.box("metal1", WD_HEAD_X - 80, wd_head_y - 150, WD_TRACK + 105, wd_head_y + 150)
half.via(1, WD_TRACK, wd_head_y)
half.box("metal1", WDB_IN_X - 80, 610, WDB_IN_X + 80, 1680)
half.box("metal1", WDB_IN_X - 80, 1535, 720, 1825)
half.via(1, 615, 1680)
half.box("metal2", 515, 1535, WD_TRACK + 100, 1825)
wdb_head_y = 9030
half.box("metal2", WD_TRACK - 100, 1580, WD_TRACK + 100, wdb_head_y + 145)

# we from its track down to its head, we_b from the inverter's drains up the centre on metal3
one.box("metal2", WE_HEAD_X - 145, 755, WE_HEAD_X + 100, GAP_IN_Y + 145)
one.via(2, WE_HEAD_X, sum(WR_TRACK_WE) // 2)
one.box("metal1", WE_HEAD_X - 210, GAP_IN_Y - 145, WE_HEAD_X + 105, GAP_IN_Y + 145)
one.via(1, WE_HEAD_X, GAP_IN_Y)
one.box("metal1", WEB_IN_X - 80, 480, WEB_IN_X + 80, 1810)
one.box("metal1", WEB_IN_X - 105, 1535, WEB_IN_X + 105, 1825)
one.via(1, WEB_IN_X, 1680)
one.box("metal2", 2005, 1580, WEB_IN_X + 145, 1820)
one.via(2, CENTRE, 1680)
one.box("metal3", CENTRE - 100, 1535, CENTRE + 100, LINK_Y + 145)

# supplies of the input devices: p sources down to the vdd rail, n sources up to the vss line
half.box("metal1", SUPPLY_IN_X - 80, 0, SUPPLY_IN_X + 80, 690)
half.box("metal1", SUPPLY_IN_X - 80, 1600, SUPPLY_IN_X + 80, VSS_Y + 80)
one.box("metal1", 1530, 0, 2130, 740)
one.box("metal1", 1530, 1550, 2130, VSS_Y + 80)
one.box("metal1", 280, VSS_Y - 80, CELL_PITCH - 280, VSS_Y + 80)

# bl1 stage: its sources down to the vss line, down and out across the gap, bl1 up on metal3
half.box("metal1", VSS_N_X - 80, VSS_Y - 80, VSS_N_X + 80, a_n[0][0] + 80)
half.box("metal1", SUPPLY_X - 80, VSS_Y - 80, SUPPLY_X + 80, a_n[2][0] + 80)
half.box("metal1", OUT_X - 80, a_n[3][-1], OUT_X + 80, a_p[3][0])
half.box("metal1", DOWN_P_X - 80, GAP_A_Y - 80, DOWN_P_X + 80, a_p[0][0])
half.box("metal1", DOWN_N_X - 80, a_n[1][0], DOWN_N_X + 80, GAP_A_Y + 80)
half.box("metal1", DOWN_P_X - 80, GAP_A_Y - 80, OUT_HEAD_X + 80, GAP_A_Y + 80)
half.box("metal1", OUT_HEAD_X - 80, GAP_A_Y - 130, OUT_HEAD_X + 80, GAP_A_Y + 130)
bl_y = a_p[3][1]
half.box("metal1", OUT_X - 105, bl_y - 145, OUT_X + 105, bl_y + 145)
half.via(1, OUT_X, bl_y)
half.box("metal2", BL_TRACK - 145, bl_y - 170, OUT_X + 145, bl_y + 200)
half.via(2, BL_TRACK, bl_y)
stub_y = 9450
half.box("metal3", BL_TRACK - 100, bl_y - 145, BL_TRACK + 100, stub_y + 100)
half.box("metal3", BITLINE_X["bl1"] - 145, stub_y - 100, BL_TRACK + 100, stub_y + 100)
half.via(2, BITLINE_X["bl1"], stub_y)
half.box("metal2", BITLINE_X["bl1"] - 100, stub_y - 200, BITLINE_X["bl1"] + 100, TOP)

# vss from the vss line up its track to the bl1b stage
half.box("metal1", VSS_N_X - 80, VSS_Y, 720, 2550)
half.via(1, VSS_TRACK, 2400)
vss_stub_y = 8470
half.box("metal2", VSS_TRACK - 100, 2255, VSS_TRACK + 100, vss_stub_y + 145)
half.via(1, VSS_TRACK, vss_stub_y)
half.box("metal1", VSS_N_X - 80, vss_stub_y - 150, SUPPLY_X + 80, vss_stub_y + 150)

# vdd up its track to the strap between the stages, which feeds both stages and their n-well tie
half.box("metal2", VDD_TRACK - 100, 0, VDD_TRACK + 100, LINK_Y + 145)
half.via(1, VDD_TRACK, 150)
half.via(1, VDD_TRACK, LINK_Y)
half.box("metal1", 0, LINK_Y - 145, VDD_TRACK + 105, LINK_Y + 145)
half.box("metal1", 0, LINK_Y - 80, 980, LINK_Y + 80)
ntap(half, 240, 5665, 550, 6065)
half.box("metal1", 820, a_p[2][-1] - 80, SUPPLY_X + 80, a_p[2][-1] + 80)
half.box("metal1", 820, a_p[2][-1] - 80, 980, LINK_Y + 80)
half.box("metal1", 820, b_p[2][0] - 80, SUPPLY_X + 80, b_p[2][0] + 80)
half.box("metal1", 820, LINK_Y - 80, 980, b_p[2][0] + 80)

# we_b across the cell between the stages, onto both we_b gates
head(half, WEB_HEAD_X, LINK_Y)
half.box("metal1", WEB_HEAD_X - 80, LINK_Y - 130, WEB_HEAD_X + 80, LINK_Y + 130)
one.box("metal1", WEB_HEAD_X - 80, LINK_Y - 80, CELL_PITCH - WEB_HEAD_X + 80, LINK_Y + 80)
one.via(2, CENTRE, LINK_Y)
one.square("metal2", CENTRE, LINK_Y, 190)
one.via(1, CENTRE, LINK_Y)
one.box("metal1", CENTRE - 105, LINK_Y - 145, CENTRE + 105, LINK_Y + 145)

# bl1b stage: sources up to the vss rail and the vss track, down and out across the gap, bl1b up its
# stub
half.box("metal1", OUT_X - 80, b_p[3][-1], OUT_X + 80, b_n[3][0])
half.box("metal1", DOWN_P_X - 80, b_p[0][-1], DOWN_P_X + 80, GAP_B_Y + 80)
half.box("metal1", DOWN_N_X - 80, GAP_B_Y - 80, DOWN_N_X + 80, b_n[1][0])
half.box("metal1", DOWN_P_X - 80, GAP_B_Y - 80, OUT_HEAD_X + 80, GAP_B_Y + 80)
half.box("metal1", OUT_HEAD_X - 80, GAP_B_Y - 130, OUT_HEAD_X + 80, GAP_B_Y + 130)
half.box("metal1", VSS_N_X - 80, b_n[0][0], VSS_N_X + 80, TOP)
half.box("metal1", SUPPLY_X - 80, b_n[2][0], SUPPLY_X + 80, vss_stub_y)
top_y = b_n[3][-1]
half.box("metal1", OUT_X - 105, top_y - 145, OUT_X + 105, top_y + 145)
half.via(1, OUT_X, top_y)
half.box("metal2", OUT_X - 100, top_y - 145, OUT_X + 100, TOP)

# wd1_b head above the bl1b stage's n devices
gate(half, WD_N_X, GAP_B_Y - 65, wdb_head_y + 65)
half.box("gatpoly", WD_N_X - 65, wdb_head_y - 150, WDB_HEAD_X + 150, wdb_head_y + 150)
half.contact(WDB_HEAD_X, wdb_head_y)
half.box("metal1", WDB_HEAD_X - 80, wdb_head_y - 220, WD_TRACK + 105, wdb_head_y + 210)
half.via(1, WD_TRACK, wdb_head_y)

# wells and p implant: 0.18 um around p diffusion, 0.3 um beyond p gates
one.box("nwell", 0, 0, CELL_PITCH, WELL_IN_TOP)
one.box("nwell", 0, WELL_AB[0], CELL_PITCH, WELL_AB[1])
half.box("psd", 0, 130, 1310, 1090)
half.box("psd", 560, 10, 870, 1210)
one.box("psd", TIE_IN[1], 130, CELL_PITCH - 1310, 1090)
one.box("psd", 2100, 10, 2410, 1210)
one.box("psd", 1310, 1495, TIE_IN[1], 1980)
for low, high, nor_low, nor_high in ((P_A[0], P_A[1], P_A[0], P_A[0] + NOR_P), (P_B[0], P_B[1], P_B[1] - NOR_P, P_B[1])):
    one.box("psd", 230, nor_low - 180, CELL_PITCH - 230, nor_high + 180)
    one.box("psd", 1160, low - 180, CELL_PITCH - 1160, high + 180)
    half.box("psd", 750, nor_low - 300, 1190, nor_high + 300)
half.box("psd", 1480, P_A[0] - 300, 1790, P_B[1] + 300)
half.box("psd", 750, P_A[0] - 300, 1790, P_A[0])
half.box("psd", 750, P_B[1], 1790, P_B[1] + 300)

# rails, the we track and ports
one.box("metal1", 0, WR_VDD_RAIL[0], CELL_PITCH, WR_VDD_RAIL[1])
one.box("metal1", 0, WR_VSS_RAIL[0], CELL_PITCH, WR_VSS_RAIL[1])
one.box("metal3", 0, WR_TRACK_WE[0], CELL_PITCH, WR_TRACK_WE[1])
label = one.label
for name, x in BITLINE_X.items():
    label("metal2", name, x - 100, TOP - 300, x + 100, TOP)
label("metal2", "wd1", WD_TRACK - 100, 0, WD_TRACK + 100, 300)
label("metal2", "wd0", CELL_PITCH - WD_TRACK - 100, 0, CELL_PITCH - WD_TRACK + 100, 300)
label("metal3", "we", 0, WR_TRACK_WE[0], 600, WR_TRACK_WE[1])
label("metal1", "vdd", 0, WR_VDD_RAIL[0], 600, WR_VDD_RAIL[1])
label("metal1", "vss", 0, WR_VSS_RAIL[0], 600, WR_VSS_RAIL[1])

os.makedirs(os.path.dirname(DRIVER_GDS), exist_ok=True)
layout.write(DRIVER_GDS)
box = driver.bbox()
print(f"write_driver: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, written to {DRIVER_GDS}")


# tie cells for the row's tie columns: rails, track and wells carried through, one n-well tie in each
# well on a vdd column to the rail and one substrate tie under each stage on a vss column to the rail
def ptap(d, x, y):
    d.box("activ", x - 155, y - 205, x + 155, y + 205)
    d.contact(x, y)
    d.box("psd", x - 250, y - 255, x + 250, y + 255)


def tie_cell(name, width, vdd_x, vss_x):
    cell = ties.create_cell(name)
    d = Drawing(ties, cell)
    d.box("metal1", 0, WR_VDD_RAIL[0], width, WR_VDD_RAIL[1])
    d.box("metal1", 0, WR_VSS_RAIL[0], width, WR_VSS_RAIL[1])
    d.box("metal3", 0, WR_TRACK_WE[0], width, WR_TRACK_WE[1])
    d.box("nwell", 0, 0, width, WELL_IN_TOP)
    d.box("nwell", 0, WELL_AB[0], width, WELL_AB[1])
    for y in (615, LINK_Y):
        ntap(d, vdd_x - 155, y - 205, vdd_x + 155, y + 205)
    d.box("metal1", vdd_x - 80, 0, vdd_x + 80, LINK_Y + 130)
    for y in (2800, 8600):
        ptap(d, vss_x, y)
    d.box("metal1", vss_x - 80, 2670, vss_x + 80, TOP)
    return cell


ties = new_layout()
cells = [tie_cell("write_tie", TIE_COLUMNS[0][1], 455, 800), tie_cell("write_tie_split", TIE_COLUMNS[1][1], 555, 1000)]
ties.write(TIES_GDS)
for cell in cells:
    box = cell.bbox()
    print(f"{cell.name}: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, written to {TIES_GDS}")

import os
import sys

import pya

# klayout -r leaves the project root off the module path
sys.path.insert(0, os.getcwd())
from layout.floorplan import (CELL_PITCH, SEARCHLINE_X, SL_STRIP_HEIGHT, SL_TRACK_A, SL_TRACK_B, SL_VDD_RAIL,
                              SL_VSS_RAIL, TIE_COLUMNS)
from layout.shapes import Drawing, new_layout

DRIVER_GDS = "build/gds/sl_driver.gds"
TIES_GDS = "build/gds/sl_ties.gds"

# every length in nm. The sl half of the driver is drawn on the right and mirrored onto the left
# as the slb half; the key inverter between them is drawn once.
CENTRE = CELL_PITCH // 2
TOP = SL_STRIP_HEIGHT
SL_X = SEARCHLINE_X["sl"]

# levels, from the vdd rail at the bottom to the vss rail at the top
HEAD_Y = 1650
KEY_P_Y = 2150
STRAP = (2500, 2660)
P_Y = 3330
JOG = (3650, 3780)
SLX_HEAD_Y = 3930
N_Y = 4350
KEY_N_Y = 5000
NWELL = (1600, 3890)
P_SELECT = (2780, 3880)

# p row of the sl half: vdd | key | slx | en | vdd | slx | sl
P_VDD_CENTRE, M3_X, P_SLX_X, M4_X, P_VDD_X, M7_X, P_SL_X = 2150, 2435, 2720, 3005, 3290, 3545, 3800
M7_WIDTH = 500
M7_LEFT = 3250
# n row: slx | key | en | vss | slx | sl. The 0.2 um key device steps down to 0.15 um 0.23 um
# past its gate (Act.c), so en sits further out than in the p row.
N_SLX_X, M5_X, STEP_X, M6_X, N_VSS_X, M8_X, N_SL_X = 2405, 2690, 2985, 3120, 3405, 3690, 3975
M5_WIDTH = 200
NARROW = 150
EDGE_TIE_X = 3910
SUBSTRATE_TIE_X = N_VSS_X


def pad(d, x, y):
    """Contacted diffusion, 0.3 um square, for a narrow device's terminal."""
    d.square("activ", x, y, 150)
    d.contact(x, y)


def gate(d, x, y1, y2):
    d.box("gatpoly", x - 65, y1, x + 65, y2)


def via_pad(d, x, y, half_height=215):
    """Via1 on a metal1 pad, of the minimum area unless the pad joins other metal1."""
    d.box("metal1", x - 105, y - half_height, x + 105, y + half_height)
    d.via(1, x, y)


def gate_head(d, x, y, wire=True):
    """Contacted poly head with a via up to a vertical metal2 line."""
    d.square("gatpoly", x, y, 150)
    d.contact(x, y)
    if wire:
        via_pad(d, x, y)


def tie(d, x, y, substrate):
    """Substrate tie (p+ in p-substrate) or n-well tie, 0.3 by 0.42 um for the minimum area."""
    d.box("activ", x - 150, y - 210, x + 150, y + 210)
    d.contact(x, y)
    if substrate:
        d.box("psd", x - 240, y - 270, x + 240, y + 280)


def supplies(d, width):
    d.box("metal1", 0, SL_VDD_RAIL[0], width, SL_VDD_RAIL[1])
    d.box("metal1", 0, SL_VSS_RAIL[0], width, SL_VSS_RAIL[1])
    d.box("metal1", 0, STRAP[0], width, STRAP[1])
    d.box("nwell", 0, NWELL[0], width, NWELL[1])


def tracks(d, x1, x2, which=("A", "B")):
    for name in which:
        low, high = SL_TRACK_A if name == "A" else SL_TRACK_B
        d.box("metal3", x1, low, x2, high)


layout = new_layout()
driver = layout.create_cell("sl_driver")
half = Drawing(layout, driver, mirror_x=CENTRE)
one = Drawing(layout, driver)

# p row
for x in (P_VDD_CENTRE, P_SLX_X, P_VDD_X):
    pad(half, x, P_Y)
half.box("activ", P_VDD_CENTRE, P_Y - NARROW // 2, P_VDD_X, P_Y + NARROW // 2)
half.box("activ", M7_LEFT, P_Y - M7_WIDTH // 2, P_SL_X + 150, P_Y + M7_WIDTH // 2)
half.contact(P_SL_X, P_Y)

# n row
for x in (N_SLX_X, N_VSS_X, N_SL_X):
    pad(half, x, N_Y)
half.box("activ", N_SLX_X, N_Y - M5_WIDTH // 2, STEP_X, N_Y + M5_WIDTH // 2)
half.box("activ", STEP_X, N_Y - NARROW // 2, N_SL_X, N_Y + NARROW // 2)

# gates: each p gate rises to a jog that steps it onto its n gate; key and en come down to heads
# below the key inverter, where metal2 reaches them from the bottom edge and from track A
n_top = N_Y + NARROW // 2 + 180
gate(half, M3_X, KEY_P_Y - 150, JOG[1])
gate(half, M4_X, HEAD_Y - 150, JOG[1])
gate(half, M7_X, P_Y - M7_WIDTH // 2 - 180, JOG[1])
gate(half, M5_X, JOG[0], N_Y + M5_WIDTH // 2 + 180)
gate(half, M6_X, JOG[0], n_top)
gate(half, M8_X, JOG[0], n_top)
for low, high in ((M3_X, M5_X), (M4_X, M6_X), (M7_X, M8_X)):
    half.box("gatpoly", low - 65, JOG[0], high + 65, JOG[1])
gate_head(half, M4_X, HEAD_Y)
half.box("metal2", M4_X - 100, SL_TRACK_A[0] + 100 - 145, M4_X + 100, HEAD_Y + 145)
half.via(2, M4_X, (SL_TRACK_A[0] + SL_TRACK_A[1]) // 2)

# slx: both drains to the head of the output gates, which sits between the rows
slx_head_x = 3560
half.square("gatpoly", slx_head_x, SLX_HEAD_Y, 150)
half.contact(slx_head_x, SLX_HEAD_Y)
half.box("metal1", slx_head_x - 80, SLX_HEAD_Y - 130, slx_head_x + 80, SLX_HEAD_Y + 130)
half.box("metal1", N_SLX_X - 80, SLX_HEAD_Y - 80, slx_head_x, SLX_HEAD_Y + 80)
half.box("metal1", P_SLX_X - 80, P_Y - 130, P_SLX_X + 80, SLX_HEAD_Y + 80)
half.box("metal1", N_SLX_X - 80, SLX_HEAD_Y - 80, N_SLX_X + 80, N_Y + 130)

# supplies: the p row's sources drop to the strap, the n row's rise to the vss rail
for x in (P_VDD_CENTRE, P_VDD_X):
    half.box("metal1", x - 80, STRAP[0], x + 80, P_Y + 130)
half.box("metal1", N_VSS_X - 130, N_Y - 80, N_VSS_X + 130, N_Y + 80)
half.box("metal1", N_VSS_X - 80, N_Y - 80, N_VSS_X + 80, SL_VSS_RAIL[1])

# sl: p drain across to the n drain, then a via stack to metal4 and along it to the searchline
half.box("metal1", P_SL_X - 130, P_Y - 80, N_SL_X + 80, P_Y + 80)
half.box("metal1", N_SL_X - 80, P_Y - 80, N_SL_X + 80, N_Y)
half.box("metal1", N_SL_X - 105, N_Y - 145, N_SL_X + 105, N_Y + 145)
for level in (1, 2, 3):
    half.via(level, N_SL_X, N_Y)
for metal in ("metal2", "metal3"):
    half.square(metal, N_SL_X, N_Y, 190)
half.box("metal4", SL_X - 100, N_Y - 100, N_SL_X + 145, N_Y + 100)
half.box("metal4", SL_X - 100, N_Y - 100, SL_X + 100, TOP)

# wells: n-well ties on the vdd lines at the cell edges, substrate ties on the n row's vss lines
half.box("metal1", EDGE_TIE_X - 80, 0, EDGE_TIE_X + 80, STRAP[1])
tie(half, EDGE_TIE_X, KEY_P_Y, substrate=False)
tie(half, SUBSTRATE_TIE_X, KEY_N_Y, substrate=True)
one.box("psd", 0, P_SELECT[0], CELL_PITCH, P_SELECT[1])
supplies(one, CELL_PITCH)
tracks(one, 0, CELL_PITCH)

# key inverter: the p device below the p row on the key gate of the sl half, the n device above
# the n row, fed by a poly link from the key gate of the n row
KEYB_X = 1780
key_p = (P_VDD_CENTRE, P_SLX_X)
one.box("activ", key_p[0] - 150, KEY_P_Y - 150, key_p[1] + 150, KEY_P_Y + 150)
for x in key_p:
    one.contact(x, KEY_P_Y)
one.box("psd", key_p[0] - 330, KEY_P_Y - 450, key_p[1] + 330, P_SELECT[0])
gate(one, M3_X, HEAD_Y - 150, KEY_P_Y)
gate_head(one, M3_X, HEAD_Y)
one.box("metal2", M3_X - 100, 0, M3_X + 100, HEAD_Y + 145)
one.box("metal1", key_p[1] - 130, KEY_P_Y - 80, key_p[1] + 130, KEY_P_Y + 80)
one.box("metal1", key_p[1] - 80, KEY_P_Y - 80, key_p[1] + 80, STRAP[1])

# keyb: the slb half's key gate comes down to a head beside the p device, and metal2 takes keyb
# up to the n device
one.square("gatpoly", KEYB_X, KEY_P_Y, 150)
one.contact(KEYB_X, KEY_P_Y)
via_pad(one, KEYB_X, KEY_P_Y, half_height=145)
one.box("metal1", KEYB_X, KEY_P_Y - 80, key_p[0] + 130, KEY_P_Y + 80)
one.box("metal2", KEYB_X - 100, KEY_P_Y - 145, KEYB_X + 100, KEY_N_Y + 145)

key_n = (KEYB_X, 2435)
for x in key_n:
    pad(one, x, KEY_N_Y)
one.box("activ", key_n[0], KEY_N_Y - NARROW // 2, key_n[1], KEY_N_Y + NARROW // 2)
link = (4600, 4730)
gate(one, CENTRE, link[0], KEY_N_Y + NARROW // 2 + 180)
one.box("gatpoly", CENTRE - 65, link[0], M5_X + 65, link[1])
via_pad(one, KEYB_X, KEY_N_Y)
one.box("metal1", key_n[1] - 80, KEY_N_Y - 130, key_n[1] + 80, SL_VSS_RAIL[1])

# ports
label = one.label
label("metal2", "key", M3_X - 100, 0, M3_X + 100, 400)
label("metal3", "en", 0, SL_TRACK_A[0], 600, SL_TRACK_A[1])
for name in ("slb", "sl"):
    x = SEARCHLINE_X[name]
    label("metal4", name, x - 100, TOP - 400, x + 100, TOP)
label("metal1", "vdd", 0, SL_VDD_RAIL[0], 600, SL_VDD_RAIL[1])
label("metal1", "vss", 0, SL_VSS_RAIL[0], 600, SL_VSS_RAIL[1])

os.makedirs(os.path.dirname(DRIVER_GDS), exist_ok=True)
layout.write(DRIVER_GDS)
box = driver.bbox()
print(f"sl_driver: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, written to {DRIVER_GDS}")


# tie cells for the row's tie columns: rails, strap and n-well carried through, one tie of each kind
def tie_cell(name, width, tie_x):
    cell = ties.create_cell(name)
    d = Drawing(ties, cell)
    supplies(d, width)
    d.box("metal1", tie_x - 80, 0, tie_x + 80, STRAP[1])
    tie(d, tie_x, KEY_P_Y, substrate=False)
    d.box("metal1", tie_x - 80, KEY_N_Y - 130, tie_x + 80, SL_VSS_RAIL[1])
    tie(d, tie_x, KEY_N_Y, substrate=True)
    return cell, d


ties = new_layout()
plain_width = TIE_COLUMNS[0][1]
split_width = TIE_COLUMNS[1][1]
plain, d = tie_cell("sl_tie", plain_width, plain_width // 2)
tracks(d, 0, plain_width)

# split column: track A from the left (sl_en_pre) ends, track B from the left (sl_en_main) steps
# down to track A on the right, and track B on the right is held at vss
split, d = tie_cell("sl_tie_split", split_width, 1100)
track_a_y = sum(SL_TRACK_A) // 2
track_b_y = sum(SL_TRACK_B) // 2
step_x, hold_x = 500, 1100
d.box("metal3", 0, SL_TRACK_A[0], step_x - 355, SL_TRACK_A[1])
d.box("metal3", step_x - 145, SL_TRACK_A[0], split_width, SL_TRACK_A[1])
d.box("metal3", 0, SL_TRACK_B[0], step_x + 145, SL_TRACK_B[1])
d.box("metal3", hold_x - 245, SL_TRACK_B[0], split_width, SL_TRACK_B[1])
d.box("metal2", step_x - 100, track_a_y - 145, step_x + 100, track_b_y + 145)
for y in (track_a_y, track_b_y):
    d.via(2, step_x, y)
d.via(2, hold_x, track_b_y)
hold_y = 4600
d.box("metal2", hold_x - 100, track_b_y - 145, hold_x + 100, hold_y + 145)
via_pad(d, hold_x, hold_y)
d.box("metal1", hold_x - 80, hold_y, hold_x + 80, KEY_N_Y)

ties.write(TIES_GDS)
for cell in (plain, split):
    box = cell.bbox()
    print(f"{cell.name}: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, written to {TIES_GDS}")

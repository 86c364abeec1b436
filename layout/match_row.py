import os
import pya

OUTPUT = "build/gds/match_row.gds"

# every length in nm; the devices are drawn shapes, sized as spice/match_row.sp and its leaves
CELL_PITCH = 4300
ROW_HEIGHT = 3770
TIE_WIDTH = 1100

# horizontal levels of the cell, from the vss rail at the bottom edge to the vdd rail at the top
RAIL = 160
SEARCH_HEAD_Y = 490
COMPARE_Y = 860
DATA_HEAD_Y = 1260
BITLINE_Y = 1400
WL_POLY = (1590, 1720)
VSS_JOG_Y = 1810
LATCH_N_Y = 2230
TRACK_A_Y = 2600
TRACK_B_Y = 2940
LATCH_P_Y = 3310
NWELL_BOTTOM = 2850
PSD_BOTTOM = 2930

# metal3 lines along the row
ML_Y = 1160
WL_Y = 3400
FEED_Y = 2065

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0)}
PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


class Drawing:
    """Boxes into one layout cell, optionally mirrored about a vertical axis as well."""

    def __init__(self, cell, mirror_x=None):
        self.cell = cell
        self.mirror_x = mirror_x

    def box(self, name, x1, y1, x2, y2):
        shapes = self.cell.shapes(layer[name])
        shapes.insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        if self.mirror_x is not None:
            m = 2 * self.mirror_x
            shapes.insert(pya.Box(min(m - x1, m - x2), min(y1, y2), max(m - x1, m - x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square("cont", x, y, 80)

    def head(self, x, y, cover=True):
        """Contacted poly head; its metal1 cover runs along the row unless the caller draws its own."""
        self.square("gatpoly", x, y, 150)
        self.contact(x, y)
        if cover:
            self.box("metal1", x - 130, y - 80, x + 130, y + 80)

    def via(self, level, x, y):
        self.square(f"via{level}", x, y, 95)


# ternary cell: latch 1 on the left half, latch 0 its mirror image on the right, and the
# compare stack split at the cell edges, so that neighbours share each matchline contact
tcam = layout.create_cell("tcam_cell")
half = Drawing(tcam, mirror_x=CELL_PITCH // 2)
CENTRE = CELL_PITCH // 2

# latch: storage nodes d1 (left) and d1b (right) on the n strip, each with its access device
# on a leg that hangs down to the bitline contact below the wordline poly
D1_X, VSS_X, D1B_X = 610, 1250, 1890
GATE_D1B_X, GATE_D1_X = 930, 1570
n_bottom, n_top = LATCH_N_Y - 150, LATCH_N_Y + 150
half.box("activ", D1_X - 150, n_bottom, D1B_X + 150, n_top)
for x in (D1_X, D1B_X):
    half.box("activ", x - 150, BITLINE_Y - 150, x + 150, n_bottom)
for x in (D1_X, VSS_X, D1B_X):
    half.contact(x, LATCH_N_Y)
    half.contact(x, LATCH_P_Y)
    half.box("activ", x - 150, LATCH_P_Y - 150, x + 150, LATCH_P_Y + 150)
half.box("activ", D1_X + 150, LATCH_P_Y - 75, D1B_X - 150, LATCH_P_Y + 75)
for x in (D1_X, D1B_X):
    half.contact(x, BITLINE_Y)

# gates: 0.13 um over the n strip, 0.2 um over the pull-ups
p_top = LATCH_P_Y + 75 + 180
for x in (GATE_D1B_X, GATE_D1_X):
    half.box("gatpoly", x - 65, n_bottom - 180, x + 65, n_top + 180)
    half.box("gatpoly", x - 100, n_top + 180, x + 100, p_top)
half.box("gatpoly", 0, WL_POLY[0], CENTRE, WL_POLY[1])

# cross-coupling: d1 on track A to the head of its gate, d1b on track B
half.head(1500, TRACK_A_Y)
half.head(1000, TRACK_B_Y)
half.box("metal1", D1_X - 80, TRACK_A_Y - 80, 1630, TRACK_A_Y + 80)
half.box("metal1", 870, TRACK_B_Y - 80, D1B_X + 80, TRACK_B_Y + 80)
half.box("metal1", D1_X - 80, LATCH_N_Y - 80, D1_X + 80, LATCH_P_Y + 80)
half.box("metal1", D1B_X - 80, LATCH_N_Y - 130, D1B_X + 80, LATCH_P_Y + 80)
for x in (D1_X, D1B_X):
    half.box("metal1", x - 130, LATCH_P_Y - 80, x + 130, LATCH_P_Y + 80)

# supplies: vdd straight up; the latch vss steps aside round the bitline pad to reach the rail
half.box("metal1", 0, 0, CENTRE, RAIL)
half.box("metal1", 0, ROW_HEIGHT - RAIL, CENTRE, ROW_HEIGHT)
half.box("metal1", VSS_X - 130, LATCH_P_Y - 80, VSS_X + 130, LATCH_P_Y + 80)
half.box("metal1", VSS_X - 80, LATCH_P_Y, VSS_X + 80, ROW_HEIGHT)
VSS_LINE_X = 1520
half.box("metal1", VSS_X - 130, LATCH_N_Y - 80, VSS_X + 130, LATCH_N_Y + 80)
half.box("metal1", VSS_X - 80, VSS_JOG_Y - 80, VSS_X + 80, LATCH_N_Y)
half.box("metal1", VSS_X - 80, VSS_JOG_Y - 80, VSS_LINE_X + 80, VSS_JOG_Y + 80)
half.box("metal1", VSS_LINE_X - 80, 0, VSS_LINE_X + 80, VSS_JOG_Y + 80)

# bitlines on metal2, straight above their contacts; the pads are tall for the minimum metal1 area
BL1_X = D1_X
for x in (BL1_X, D1B_X):
    half.box("metal1", x - 105, BITLINE_Y - 215, x + 105, BITLINE_Y + 215)
for x in (BL1_X, D1B_X):
    half.via(1, x, BITLINE_Y)
    half.box("metal2", x - 100, 0, x + 100, ROW_HEIGHT)

# compare stack: ml | d1 | x1 | slb | vss, 0.15 um wide, its pads for the contacts
half.box("activ", -150, COMPARE_Y - 150, 150, COMPARE_Y + 150)
half.box("activ", 150, COMPARE_Y - 75, 1030, COMPARE_Y + 75)
half.box("activ", 1030, COMPARE_Y - 150, 1330, COMPARE_Y + 150)
COMPARE_VSS_X = 1180
half.contact(0, COMPARE_Y)
half.contact(COMPARE_VSS_X, COMPARE_Y)
gate_low, gate_high = COMPARE_Y - 255, COMPARE_Y + 255
half.box("gatpoly", 220, gate_low, 350, gate_high)
half.box("gatpoly", 570, gate_low, 700, gate_high)
half.box("metal1", 1050, COMPARE_Y - 80, VSS_LINE_X + 80, COMPARE_Y + 80)

# data gate: head above the stack, linked on metal1 past the bitline pad to the d1 node
DATA_HEAD_X = 240
half.box("gatpoly", 90, gate_high - 5, 390, DATA_HEAD_Y + 150)
half.head(DATA_HEAD_X, DATA_HEAD_Y, cover=False)
half.box("metal1", DATA_HEAD_X - 80, DATA_HEAD_Y - 130, DATA_HEAD_X + 80, LATCH_N_Y + 80)
half.box("metal1", DATA_HEAD_X - 80, LATCH_N_Y - 80, D1_X + 130, LATCH_N_Y + 80)

# search gate: head below the stack, then a step on metal1 to its stack, so that the stack's pads
# keep away from the bitlines and the matchline
SEARCH_HEAD_X = 720
SEARCH_X = 1110
half.box("gatpoly", 570, SEARCH_HEAD_Y, 700, gate_low + 5)
half.head(SEARCH_HEAD_X, SEARCH_HEAD_Y)
half.box("metal1", SEARCH_HEAD_X, SEARCH_HEAD_Y - 80, SEARCH_X + 105, SEARCH_HEAD_Y + 80)
half.box("metal1", SEARCH_X - 145, SEARCH_HEAD_Y - 105, SEARCH_X + 145, SEARCH_HEAD_Y + 105)
for level in (1, 2, 3):
    half.via(level, SEARCH_X, SEARCH_HEAD_Y)
for metal in ("metal2", "metal3"):
    half.square(metal, SEARCH_X, SEARCH_HEAD_Y, 190)
half.box("metal4", SEARCH_X - 100, 0, SEARCH_X + 100, ROW_HEIGHT)

# matchline contact at the cell edge, up to the metal3 line above the stack
half.box("metal1", -130, 515, 130, COMPARE_Y + 80)
half.via(1, 0, 660)
half.box("metal2", -100, 515, 100, ML_Y + 145)
half.via(2, 0, ML_Y)
half.box("metal3", -145, ML_Y - 100, CENTRE, ML_Y + 100)

# wells
half.box("nwell", 0, NWELL_BOTTOM, CENTRE, ROW_HEIGHT)
half.box("psd", 0, PSD_BOTTOM, CENTRE, ROW_HEIGHT)


# tie columns: substrate tie at the vss rail, n-well tie at the vdd rail; the wordline poly runs
# through and is strapped to its metal3 line where that line runs
def tie_column(cell, x0, width, strap_x=None, ml_through=True, jog=None):
    """jog = (x, y_low): a metal2 step of the main segment between y_low and the top track."""
    d = Drawing(cell)
    middle = x0 + width // 2
    d.box("metal1", x0, 0, x0 + width, RAIL)
    d.box("metal1", x0, ROW_HEIGHT - RAIL, x0 + width, ROW_HEIGHT)
    d.box("nwell", x0, NWELL_BOTTOM, x0 + width, ROW_HEIGHT)
    d.box("gatpoly", x0, WL_POLY[0], x0 + width, WL_POLY[1])

    # substrate tie, low enough to keep its implant clear of the matchline pads
    d.box("activ", middle - 170, 130, middle + 170, 490)
    d.box("psd", middle - 250, 0, middle + 250, 520)
    d.contact(middle, 310)
    d.box("metal1", middle - 80, 0, middle + 80, 440)

    # n-well tie
    d.box("activ", middle - 150, 3110, middle + 150, 3520)
    d.contact(middle, 3315)
    d.box("metal1", middle - 80, 3185, middle + 80, ROW_HEIGHT)

    if strap_x is not None:
        x = x0 + strap_x
        poly_y = (WL_POLY[0] + WL_POLY[1]) // 2
        d.head(x, poly_y)
        d.square("metal1", x, poly_y, 150)
        d.via(1, x, poly_y)
        d.box("metal2", x - 100, poly_y - 145, x + 100, WL_Y + 145)
        d.via(2, x, WL_Y)
    if ml_through:
        d.box("metal3", x0, ML_Y - 100, x0 + width, ML_Y + 100)
    if jog is not None:
        x, y_low = x0 + jog[0], jog[1]
        d.box("metal2", x - 100, y_low - 145, x + 100, WL_Y + 145)
        d.via(2, x, y_low)
        d.via(2, x, WL_Y)
        return x
    return None


# row end: the senses, the match gate and the precharge, drawn next to bit 11 with their own
# n-well; n devices sit on the lower line, p devices rest on the upper one, and the channel
# between them carries four metal1 tracks
END_N_Y = 680
END_P_BOTTOM = 2450
END_NWELL_BOTTOM = 2000
END_PSD_BOTTOM = 2150
TRACKS = (1090, 1460, 1800, 2140)
STACK_Y = 3200
BLOCK_GAP = 300

MATCH_P = (300, 130)         # match rises in precharge, long before capture, so the pull-up is light
MATCH_N = (300, 130)         # one miss pulls match low
SENSE_P = (600, 130)         # wide pull-up lifts the trip to about 52% of the supply
SENSE_N = (150, 130)         # weak pull-down, minimum width
KEEPER_SWITCH = (150, 130)   # short, so that the sense output sees a small gate
KEEPER_LOAD = (150, 870)     # always on, its length sets the keeper current: holds a match, loses to one miss
LP_GATE_P = (150, 130)       # minimum, keeps mlp_miss light, and lp is static during a search
# the low-power nand's gate_lp toggles on every pre-search miss in low-power mode and has phases to
# settle, so its mlp_miss device is minimum and sits at the output, where lp holds the inner node at vss
LP_GATE_N = (150, 130)       # mlp_miss, at the output
LP_MODE_N = (300, 130)       # lp, next to vss; its width sets the lp line's load, which is unchanged
MAIN_GATE_P = (200, 130)     # turns the main precharge off one gate after pch_main falls, light for that line
MAIN_HOLD_P = (150, 130)     # minimum, holds the main precharge off after a pre-search miss
MAIN_GATE_N = (150, 130)     # series pair
MAIN_HOLD_N = (150, 130)     # minimum, gate_lp swings on every low-power pre-search miss; about 5 ps of precharge at ss_cold
PRECHARGE_MAIN = (800, 130)  # charges about 16 fF of mlm within 0.9 ns at ss_cold
PRECHARGE_PRE = (200, 130)   # charges about 7 fF of mlp within 0.9 ns at ss_cold, narrow for a light pch_pre_b


def contact_rows(y, width):
    """Contact centres across a diffusion of the given width; one for the narrow devices."""
    count = max(1, (width - 140 + 180) // 340)
    first = y + width // 2 - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def diffusion(d, terminals, gates, y, width, centre=False):
    """Devices in series along x. terminals: (x, contacted); gates: (x, length). width is one width or
    one for each gap between terminals, whose strips share their bottom edge y, or their middle y if
    centre. Narrow devices get 0.3 um pads at their contacts. Returns the contact rows."""
    widths = list(width) if isinstance(width, (tuple, list)) else [width] * (len(terminals) - 1)

    def bottom(strip):
        return y - strip // 2 if centre else y

    # where the width steps, the wider strip reaches 30 nm past the terminal, which keeps it 0.23 um
    # beyond its own gate (Act.c)
    for index, strip in enumerate(widths):
        left = terminals[index][0] - (150 if index == 0 else 0)
        right = terminals[index + 1][0] + (150 if index == len(widths) - 1 else 0)
        if index > 0 and strip > widths[index - 1]:
            left -= 30
        if index < len(widths) - 1 and strip > widths[index + 1]:
            right += 30
        d.box("activ", left, bottom(strip), right, bottom(strip) + strip)
    widest = max(widths)
    middle = bottom(widest) + widest // 2
    rows = contact_rows(bottom(widest), widest) if widest >= 300 else [middle]
    for index, (x, contacted) in enumerate(terminals):
        if not contacted:
            continue
        if min(widths[max(0, index - 1):index + 1]) < 300:
            d.box("activ", x - 150, middle - 150, x + 150, middle + 150)
        for row in rows:
            d.contact(x, row)
        if len(rows) == 1:
            d.box("metal1", x - 130, rows[0] - 80, x + 130, rows[0] + 80)
        else:
            d.box("metal1", x - 80, rows[0] - 130, x + 80, rows[-1] + 130)
    for x, length in gates:
        low = min(bottom(strip) for strip in widths)
        high = max(bottom(strip) + strip for strip in widths)
        d.box("gatpoly", x - length // 2, low - 180, x + length // 2, high + 180)
    return rows


def down_to_vss(d, x, y):
    d.box("metal1", x - 130, y - 80, x + 130, y + 80)
    d.box("metal1", x - 80, 0, x + 80, y)


def up_to_vdd(d, x, y_low):
    d.box("metal1", x - 80, y_low, x + 80, ROW_HEIGHT)


def track_head(d, x, gate_x, track, length=130):
    """Head on a channel track, joined to a vertical gate by a short poly neck."""
    d.box("gatpoly", min(x, gate_x) - length // 2, track - 65, max(x, gate_x) + length // 2, track + 65)
    d.head(x, track)


def via12_pad(d, x, y, shape="tall"):
    """Via from metal1 to metal2 on a metal1 pad of the minimum area, tall or wide."""
    if shape == "tall":
        d.box("metal1", x - 105, y - 215, x + 105, y + 215)
    elif shape == "wide":
        d.box("metal1", x - 160, y - 145, x + 160, y + 145)
    elif shape == "low":
        d.box("metal1", x - 105, y - 285, x + 105, y + 145)
    else:
        # on a metal1 track, which gives the area
        d.box("metal1", x - 145, y - 105, x + 145, y + 105)
    d.via(1, x, y)


def metal2_stub(d, x, y1, y2):
    """Metal2 between two vias, at least long enough for the minimum area."""
    low, high = min(y1, y2) - 145, max(y1, y2) + 145
    if high - low < 720:
        low = high - 720
    d.box("metal2", x - 100, low, x + 100, high)


def control_stack(d, x, y, net, narrow=False):
    """Head pad up to a vertical metal4 control line that crosses the whole row."""
    if narrow:
        d.box("metal1", x - 105, y - 215, x + 105, y + 215)
    else:
        d.square("metal1", x, y, 150)
    for level in (1, 2, 3):
        d.via(level, x, y)
    for metal in ("metal2", "metal3"):
        d.box(metal, x - 360, y - 100, x + 360, y + 100)
    d.box("metal4", x - 100, 0, x + 100, ROW_HEIGHT)
    return (net, x)


# vias onto the segments' metal3 lines in the row end; each line runs from its leftmost via to the cells
segment_vias = {ML_Y: [], FEED_Y: []}
inner_labels = {}


def sense(d, x0, ml_track, keeper_track, ml_line_y):
    """Skewed inverter with its keeper; x0 is the output column, drawn as metal1 from the n drain
    to the p drain. Returns the x of its right edge."""
    n_width, _ = SENSE_N
    p_width, _ = SENSE_P
    keeper_width, switch_length = KEEPER_SWITCH
    _, load_length = KEEPER_LOAD
    gate_x = x0 + 285
    diffusion(d, [(x0, True), (x0 + 570, True)], [], END_N_Y, n_width, centre=True)
    rows = diffusion(d, [(x0, True), (x0 + 570, True)], [], END_P_BOTTOM, p_width)
    d.box("gatpoly", gate_x - 65, END_N_Y - n_width // 2 - 180, gate_x + 65, END_P_BOTTOM + p_width + 180)

    # keeper: vdd | load | keep | switch | ml, off the inverter's vdd contact on its contact row
    keeper_middle = rows[0]
    keeper_low, keeper_high = keeper_middle - keeper_width // 2, keeper_middle + keeper_width // 2
    load_left = x0 + 790
    switch_left = load_left + load_length + 180
    ml_x = switch_left + switch_length + 220
    d.box("activ", x0 + 720, keeper_low, ml_x - 150, keeper_high)
    d.box("activ", ml_x - 150, keeper_middle - 150, ml_x + 150, keeper_middle + 150)
    d.contact(ml_x, keeper_middle)
    d.box("gatpoly", load_left, keeper_low - 180, load_left + load_length, keeper_high + 180)
    d.box("gatpoly", switch_left, keeper_low - 180, switch_left + switch_length, keeper_high + 180)

    # the load's gate runs down to vss in poly, under the output track and the segment lines, which
    # it couples to less than a metal2 line would
    load_head = load_left + load_length // 2
    d.box("gatpoly", load_head - 65, RAIL + 150, load_head + 65, keeper_low)
    d.head(load_head, RAIL + 150, cover=False)
    d.box("metal1", load_head - 80, 0, load_head + 80, RAIL + 280)

    # output, switch gate and supplies
    out_top = rows[-1] + 130
    d.box("metal1", x0 - 80, END_N_Y - 80, x0 + 80, out_top)
    switch_head = switch_left + switch_length // 2
    d.box("gatpoly", switch_head - 65, keeper_track, switch_head + 65, keeper_low - 180)
    d.head(switch_head, keeper_track)
    d.box("metal1", x0 - 80, keeper_track - 80, switch_head + 130, keeper_track + 80)
    down_to_vss(d, x0 + 570, END_N_Y)
    up_to_vdd(d, x0 + 570, rows[0] - 130)

    # input: a head beside the gate and the keeper drain, both down or up to the segment's line
    head_x = x0 + 500
    track_head(d, head_x, gate_x, ml_track)
    d.box("metal1", head_x - 215, ml_track - 105, head_x + 215, ml_track + 105)
    d.via(1, head_x, ml_track)
    metal2_stub(d, head_x, ml_track, ml_line_y)
    d.via(2, head_x, ml_line_y)
    segment_vias[ml_line_y].append(head_x)
    d.box("metal1", ml_x - 130, keeper_middle - 80, ml_x + 130, keeper_middle + 80)
    d.box("metal1", ml_x - 105, 2455, ml_x + 105, 2885)
    d.via(1, ml_x, 2600)
    d.box("metal2", ml_x - 100, min(2600, ml_line_y) - 145, ml_x + 100, max(2600, ml_line_y) + 145)
    d.via(2, ml_x, ml_line_y)
    segment_vias[ml_line_y].append(ml_x)
    return ml_x + 150


def match_gate(d, x0, mlp_miss_track, mlm_miss_track):
    """Nand of the two sense outputs; match is joined on metal2 and labelled there."""
    n_width, n_length = MATCH_N
    p_width, p_length = MATCH_P
    xs = (x0, x0 + 510, x0 + 1020)
    diffusion(d, [(xs[0], True), (xs[1], True), (xs[2], True)], [], END_N_Y, n_width, centre=True)
    rows = diffusion(d, [(xs[0], True), (xs[1], False), (xs[2], True)], [], END_P_BOTTOM, p_width)
    for gate_x in (x0 + 255, x0 + 765):
        d.box("gatpoly", gate_x - n_length // 2, END_N_Y - n_width // 2 - 180, gate_x + n_length // 2,
              END_P_BOTTOM + p_width + 180)
    d.head(x0 + 255, mlp_miss_track)
    d.head(x0 + 765, mlm_miss_track)
    down_to_vss(d, xs[1], END_N_Y)
    up_to_vdd(d, xs[0], rows[0] - 130)
    for x in (xs[0], xs[2]):
        via12_pad(d, x, END_N_Y, "wide")
    d.box("metal2", xs[0] - 145, END_N_Y - 100, xs[2] + 145, END_N_Y + 100)
    via12_pad(d, xs[2], rows[0], "wide")
    d.box("metal2", xs[2] - 100, END_N_Y - 100, xs[2] + 100, rows[0] + 145)
    return xs[2] + 150, xs[2]


def nand(d, x0, n_sizes, p_sizes, pitch, output_to, track, control_net, control_first=True):
    """Two-input nand of a control line from metal4 and a channel track. The first gate sits next to
    the output, and takes the control line unless control_first is False. Sizes are (first, second).
    The n drain (left) and p drain (middle) meet on output_to: ("metal1", track) or ("metal2", y)."""
    n_widths = [width for width, _ in n_sizes]
    p_widths = [width for width, _ in p_sizes]
    length = n_sizes[0][1]
    xs = (x0, x0 + pitch, x0 + 2 * pitch)
    first, second = x0 + pitch // 2, x0 + 3 * pitch // 2
    diffusion(d, [(xs[0], True), (xs[1], False), (xs[2], True)], [], END_N_Y, n_widths, centre=True)
    rows = diffusion(d, [(xs[0], True), (xs[1], True), (xs[2], True)], [], END_P_BOTTOM, p_widths)
    p_top = END_P_BOTTOM + p_widths[0]
    for gate_x, n_width, p_width in zip((first, second), n_widths, p_widths):
        d.box("gatpoly", gate_x - length // 2, END_N_Y - n_width // 2 - 180, gate_x + length // 2,
              END_P_BOTTOM + p_width + 180)
    down_to_vss(d, xs[2], END_N_Y)
    for x in (xs[0], xs[2]):
        up_to_vdd(d, x, rows[0] - 130)

    # control line: head above the p devices, between the vdd line and the end of the first gate;
    # a control on the second gate reaches it along the top, which keeps its metal4 line in place
    control, other = (first, second) if control_first else (second, first)
    head_x = x0 + 370
    d.box("gatpoly", control - length // 2, p_top + 180, control + length // 2, STACK_Y)
    d.box("gatpoly", min(control - length // 2, head_x), STACK_Y - 65, max(control + length // 2, head_x), STACK_Y + 65)
    d.square("gatpoly", head_x, STACK_Y, 150)
    d.contact(head_x, STACK_Y)
    line = control_stack(d, head_x, STACK_Y, control_net, narrow=True)

    # other input on a channel track
    d.head(other, track)

    # output
    layer_name, level = output_to
    # the via sits below the p contact, clear of the control line's pad above
    p_row = rows[0] - 100
    via12_pad(d, xs[1], p_row, "low")
    if layer_name == "metal1":
        d.box("metal1", xs[0] - 80, END_N_Y, xs[0] + 80, level + 80)
        d.box("metal1", xs[0] - 80, level - 80, xs[1] + 105, level + 80)
        via12_pad(d, xs[1], level, "track")
        d.box("metal2", xs[1] - 100, level - 145, xs[1] + 100, p_row + 145)
    else:
        via12_pad(d, xs[0], END_N_Y, "wide")
        d.box("metal2", xs[0] - 100, END_N_Y - 145, xs[0] + 100, level + 100)
        d.box("metal2", xs[0] - 100, level - 100, xs[1] + 100, level + 100)
        d.box("metal2", xs[1] - 100, level - 100, xs[1] + 100, p_row + 145)
    return xs[2] + 150, line


def precharge(d, x0, size, gate_head, drain_line_y):
    """One p device, vdd on the left and the segment on the right. gate_head is ("track", y, x)
    for a channel head or ("stack", net) for a control line above the device."""
    width, length = size
    # a narrow device's contact pads need the wider pitch
    pitch = 510 if width >= 300 else 570
    gate_x, drain_x = x0 + pitch // 2, x0 + pitch
    rows = diffusion(d, [(x0, True), (drain_x, True)], [(gate_x, length)], END_P_BOTTOM, width)
    up_to_vdd(d, x0, rows[0] - 130)
    p_top = END_P_BOTTOM + width
    line = None
    if gate_head[0] == "track":
        # the head steps left, so that its metal2 keeps clear of the drain's stub
        _, track = gate_head
        head_x = x0 + 55
        d.box("gatpoly", gate_x - length // 2, track, gate_x + length // 2, END_P_BOTTOM - 180)
        track_head(d, head_x, gate_x, track, length)
        d.square("metal1", head_x, track, 150)
        d.via(1, head_x, track)
        gate_x = head_x
    else:
        head_x = x0 + 410
        d.box("gatpoly", gate_x - length // 2, p_top + 180, gate_x + length // 2, STACK_Y)
        d.box("gatpoly", gate_x - length // 2, STACK_Y - 65, head_x, STACK_Y + 65)
        d.square("gatpoly", head_x, STACK_Y, 150)
        d.contact(head_x, STACK_Y)
        line = control_stack(d, head_x, STACK_Y, gate_head[1])

    # drain to its segment's metal3 line
    via12_pad(d, drain_x, rows[0])
    d.box("metal2", drain_x - 100, min(rows[0], drain_line_y) - 145, drain_x + 100, max(rows[0], drain_line_y) + 145)
    d.via(2, drain_x, drain_line_y)
    segment_vias[drain_line_y].append(drain_x)
    return drain_x + 150, line, gate_x


def row_end(cell):
    """Blocks from the left edge towards bit 11; returns the row's left edge and the metal4 lines."""
    d = Drawing(cell)
    lines = []
    x = 0

    # sense of the main segment, then the match gate
    x0 = x + 470
    # its input head sits lower than the track, so that its via pad keeps clear of the output track
    right = sense(d, x0, TRACKS[2] - 50, TRACKS[3], FEED_Y)
    mlm_miss_from = x0
    x0 = right + BLOCK_GAP + 150
    right, match_x = match_gate(d, x0, TRACKS[1], TRACKS[3])
    d.box("metal1", mlm_miss_from, TRACKS[3] - 80, x0 + 765 + 130, TRACKS[3] + 80)
    inner_labels["mlm_miss"] = x0 + 765
    inner_labels["mlp_miss"] = x0 + 255
    mlp_miss_to = x0 + 255 - 130

    # low-power gating, then the nand that drives the main precharge
    x0 = right + BLOCK_GAP + 150
    right, line = nand(d, x0, (LP_GATE_N, LP_MODE_N), (LP_GATE_P, LP_GATE_P), 570, ("metal1", TRACKS[0]), TRACKS[2], "lp",
                       control_first=False)
    lines.append(line)
    gate_lp_from = x0
    x0 = right + BLOCK_GAP + 150
    right, line = nand(d, x0, (MAIN_GATE_N, MAIN_HOLD_N), (MAIN_GATE_P, MAIN_HOLD_P), 570, ("metal2", TRACKS[3]), TRACKS[0], "pch_main")
    lines.append(line)
    d.box("metal1", gate_lp_from - 80, TRACKS[0] - 80, x0 + 855 + 130, TRACKS[0] + 80)
    pch_main_b_from = x0

    # main precharge, then the pre-search sense and precharge next to bit 11, which keeps mlp short
    x0 = right + BLOCK_GAP + 150
    right, _, gate_x = precharge(d, x0, PRECHARGE_MAIN, ("track", TRACKS[3]), FEED_Y)
    d.box("metal2", pch_main_b_from - 100, TRACKS[3] - 100, gate_x + 145, TRACKS[3] + 100)
    # mlp_miss steps up a track over both nands and leaves track 1 empty above gate_lp, because the
    # two swing in opposite directions on every low-power pre-search miss
    mlp_miss_up = gate_lp_from - 225
    mlp_miss_down = x0 - 350
    x0 = right + BLOCK_GAP + 150
    right = sense(d, x0, TRACKS[0] - 40, TRACKS[1], ML_Y)
    d.box("metal1", mlp_miss_to, TRACKS[1] - 80, mlp_miss_up + 80, TRACKS[1] + 80)
    for jog in (mlp_miss_up, mlp_miss_down):
        d.box("metal1", jog - 80, TRACKS[1] - 80, jog + 80, TRACKS[2] + 80)
    d.box("metal1", mlp_miss_up - 80, TRACKS[2] - 80, mlp_miss_down + 80, TRACKS[2] + 80)
    d.box("metal1", mlp_miss_down - 80, TRACKS[1] - 80, x0, TRACKS[1] + 80)
    x0 = right + BLOCK_GAP + 150
    right, line, _ = precharge(d, x0, PRECHARGE_PRE, ("stack", "pch_pre_b"), ML_Y)
    lines.append(line)
    width = right + 350

    # segment lines into the row end
    for y, xs in segment_vias.items():
        d.box("metal3", min(xs) - 145, y - 100, width, y + 100)
    d.box("metal1", 0, 0, width, RAIL)
    d.box("metal1", 0, ROW_HEIGHT - RAIL, width, ROW_HEIGHT)
    d.box("nwell", 0, END_NWELL_BOTTOM, width, ROW_HEIGHT)
    d.box("psd", 0, END_PSD_BOTTOM, width - 100, ROW_HEIGHT)
    return width, lines, match_x


# the row: row end, tie column, bits 11 to 9 on mlp, tie column, bits 8 to 4, tie column, bits 3 to 0.
# The main segment runs on the top metal3 track past bits 11 to 9, so the wordline is strapped
# from the second tie column on and reaches bits 11 to 9 through its poly.
SPLIT_TIE_WIDTH = 1500
top = layout.create_cell("match_row")
row = Drawing(top)
end_width, control_lines, match_x = row_end(top)
x = end_width
feed_start = tie_column(top, x, TIE_WIDTH, jog=(300, FEED_Y))
row.box("metal3", end_width, FEED_Y - 100, feed_start + 145, FEED_Y + 100)
x += TIE_WIDTH
cells = {}
for group_index, group in enumerate(((11, 10, 9), (8, 7, 6, 5, 4), (3, 2, 1, 0))):
    if group_index == 1:
        feed_end = tie_column(top, x, SPLIT_TIE_WIDTH, strap_x=1200, ml_through=False, jog=(700, ML_Y))
        row.box("metal3", feed_start - 145, WL_Y - 100, feed_end + 145, WL_Y + 100)
        row.box("metal3", feed_end - 145, ML_Y - 100, x + SPLIT_TIE_WIDTH, ML_Y + 100)
        wl_start = x + 1200 - 145
        x += SPLIT_TIE_WIDTH
    elif group_index == 2:
        tie_column(top, x, TIE_WIDTH, strap_x=250)
        x += TIE_WIDTH
    for position, bit in enumerate(group):
        # neighbours are mirror images, sharing the matchline contact on their common edge
        if position % 2:
            trans = pya.Trans(pya.Trans.M90, x + CELL_PITCH, 0)
        else:
            trans = pya.Trans(x, 0)
        top.insert(pya.CellInstArray(tcam.cell_index(), trans))
        cells[bit] = (x, position % 2 == 1)
        x += CELL_PITCH
row.box("metal3", wl_start, WL_Y - 100, x, WL_Y + 100)

def label(metal, text, x1, y1, x2, y2):
    top.shapes(layout.layer(*PINS[metal])).insert(pya.Box(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXTS[metal])).insert(pya.Text(text, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


# ports: the vertical lines at the top edge, the rails and the wordline at the right edge. A
# mirrored cell has latch 1 and slb on its right half.
for bit, (x0, mirrored) in cells.items():
    lines = (("bl1", BL1_X), ("bl1b", D1B_X), ("bl0b", CELL_PITCH - D1B_X), ("bl0", CELL_PITCH - BL1_X),
             ("slb", SEARCH_X), ("sl", CELL_PITCH - SEARCH_X))
    for name, offset in lines:
        x = x0 + (CELL_PITCH - offset if mirrored else offset)
        metal = "metal4" if name.startswith("sl") else "metal2"
        label(metal, f"{name}_{bit}", x - 100, ROW_HEIGHT - 400, x + 100, ROW_HEIGHT)
for net, x0 in control_lines:
    label("metal4", net, x0 - 100, ROW_HEIGHT - 400, x0 + 100, ROW_HEIGHT)
right_cell = cells[0][0] + CELL_PITCH
label("metal3", "wl", right_cell - 600, WL_Y - 100, right_cell, WL_Y + 100)
label("metal1", "vdd", right_cell - 600, ROW_HEIGHT - RAIL, right_cell, ROW_HEIGHT)
label("metal1", "vss", right_cell - 600, 0, right_cell, RAIL)
label("metal2", "match", match_x - 100, END_N_Y + 200, match_x + 100, END_N_Y + 600)

# names of inner nets for Magic's own extraction; text only, since they are no ports
for metal, net, x, y in (("metal3", "mlp", cells[11][0] + CENTRE, ML_Y), ("metal3", "mlm", cells[10][0] + CENTRE, WL_Y),
                         ("metal1", "mlp_miss", inner_labels["mlp_miss"], TRACKS[1]),
                         ("metal1", "mlm_miss", inner_labels["mlm_miss"], TRACKS[3])):
    top.shapes(layout.layer(*TEXTS[metal])).insert(pya.Text(net, pya.Trans(x, y)))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.bbox()
print(f"match_row: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um, tcam_cell {CELL_PITCH / 1000:.3f} um "
      f"by {ROW_HEIGHT / 1000:.3f} um, written to {OUTPUT}")

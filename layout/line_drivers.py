import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from floorplan import (CONTROL_X, ROW_END_WIDTH, SL_STRIP_HEIGHT, SL_TRACK_A, SL_TRACK_B,
                       SL_VDD_RAIL, SL_VSS_RAIL, WR_STRIP_HEIGHT, WR_TRACK_WE, WR_VDD_RAIL, WR_VSS_RAIL)
from shapes import Drawing, new_layout

# The five drivers below the row end, left to right. lp_driver must reach past the lp line, so the
# other four share what is left, each with its p devices 0.31 um inside its edges (NW.c). The we
# driver fills the write strip above the row ends.
WIDTHS = {"lp_driver": 5350, "pch_main_driver": 2250, "sl_en_main_driver": 1940,
          "sl_en_pre_driver": 1540, "pch_pre_driver": 2250, "ctrl_driver": ROW_END_WIDTH}
BELOW_ROW_END = ("lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver")
assert sum(WIDTHS[name] for name in BELOW_ROW_END) == ROW_END_WIDTH
assert (WR_VDD_RAIL, WR_VSS_RAIL[0] - SL_VSS_RAIL[0]) == (SL_VDD_RAIL, WR_STRIP_HEIGHT - SL_STRIP_HEIGHT)

# levels, from the vdd rail up
P_BOTTOM = 870
N_BOTTOM = 3490
WELL_TOP = 3180
PSD_BOTTOM = 570
HEAD_Y = 640
NTAP = (240, 540)
PTAP = (4880, 5180)
PTAP_PSD = (4750, 5250)
STACK_Y = 4300
# metal3 track of the two shared enables
JOIN_TRACK = (1800, 2000)
JOIN_Y = sum(JOIN_TRACK) // 2
TRACK_A_Y = sum(SL_TRACK_A) // 2
TRACK_B_Y = sum(SL_TRACK_B) // 2


def contact_rows(low, high):
    count = max(1, (high - low - 140 + 180) // 340)
    first = (low + high) // 2 - (count - 1) * 170
    return [first + 340 * index for index in range(count)]


def diffusion(d, terminals, widths, edge):
    """Strips between terminals [(x, contacted)], all resting on the edge y. Where the width steps, the
    wider strip runs 150 nm past the terminal if the narrow gap is 0.57 um or longer, and the terminal
    is contacted across the wide strip; otherwise it runs 40 nm past (Act.c) and the contacts stay
    within the narrow strip. Strips under 0.3 um get 0.3 um pads at their contacts. Returns the
    contact rows of each terminal, None where uncontacted."""
    xs = [x for x, _ in terminals]
    reach = {}
    for index in range(1, len(xs) - 1):
        left, right = widths[index - 1], widths[index]
        if left != right:
            narrow = index if left > right else index - 1
            reach[index] = 150 if xs[narrow + 1] - xs[narrow] >= 570 else 40

    for gap, width in enumerate(widths):
        left = xs[gap] - (150 if gap == 0 else 0)
        right = xs[gap + 1] + (150 if gap == len(widths) - 1 else 0)
        if gap + 1 in reach and width > widths[gap + 1]:
            right += reach[gap + 1]
        if gap in reach and width > widths[gap - 1]:
            left -= reach[gap]
        d.box("activ", left, edge, right, edge + width)

    rows = []
    for index, (x, contacted) in enumerate(terminals):
        if not contacted:
            rows.append(None)
            continue
        near = widths[max(0, index - 1):index + 1]
        span = max(near) if reach.get(index) == 150 else min(near)
        if span < 300:
            d.box("activ", x - 150, edge, x + 150, edge + 300)
            column = [edge + 150]
        else:
            column = contact_rows(edge, edge + span)
        for y in column:
            d.contact(x, y)
        if len(column) == 1:
            d.box("metal1", x - 130, column[0] - 80, x + 130, column[0] + 80)
        else:
            d.box("metal1", x - 80, column[0] - 130, x + 80, column[-1] + 130)
        rows.append(column)
    return rows


class Placed(Drawing):
    """A drawing whose x origin sits at dx in its cell, so a cell is drawn from its first column."""

    def __init__(self, layout, cell, dx):
        super().__init__(layout, cell)
        self.dx = dx

    def box(self, name, x1, y1, x2, y2):
        super().box(name, x1 + self.dx, y1, x2 + self.dx, y2)

    def label(self, metal, text, x1, y1, x2, y2):
        super().label(metal, text, x1 + self.dx, y1, x2 + self.dx, y2)


def gate(d, x, low, high):
    d.box("gatpoly", x - 65, low, x + 65, high)


def pad(d, x, y):
    d.box("gatpoly", x - 150, y - 150, x + 150, y + 150)
    d.contact(x, y)


def head_below(d, gate_x, head_x):
    """Head under the p devices, on a block that reaches the gate, with a via up from metal2."""
    d.box("gatpoly", min(gate_x - 65, head_x - 150), HEAD_Y - 150, max(gate_x + 65, head_x + 150), HEAD_Y + 150)
    d.contact(head_x, HEAD_Y)
    via_pad(d, head_x, HEAD_Y, "wide")


def jog(d, p_x, n_x, y):
    d.box("gatpoly", min(p_x, n_x) - 65, y - 65, max(p_x, n_x) + 65, y + 65)


def via_pad(d, x, y, shape="tall"):
    """Via from metal1 to metal2 on a metal1 pad of the minimum area: tall, wide, or wide to the right."""
    x1, y1, x2, y2 = {"tall": (-105, -215, 105, 215), "wide": (-215, -105, 215, 105),
                      "right": (-145, -105, 325, 105)}[shape]
    d.box("metal1", x + x1, y + y1, x + x2, y + y2)
    d.via(1, x, y)


def track_via(d, x, y):
    """Via from metal2 onto a metal3 track, with a pad that gives a short stub of track its area."""
    d.via(2, x, y)
    d.box("metal3", x - 145, y - 190, x + 145, y + 190)


def ntap(d, x):
    y = sum(NTAP) // 2
    d.box("activ", x - 205, NTAP[0], x + 205, NTAP[1])
    d.contact(x, y)
    d.box("metal1", x - 80, SL_VDD_RAIL[0], x + 80, y + 130)


def ptap(d, x):
    y = sum(PTAP) // 2
    d.box("activ", x - 205, PTAP[0], x + 205, PTAP[1])
    d.box("psd", x - 255, PTAP_PSD[0], x + 255, PTAP_PSD[1])
    d.contact(x, y)
    d.box("metal1", x - 80, y - 130, x + 80, SL_VSS_RAIL[1])


def to_vdd(d, x, rows):
    d.box("metal1", x - 80, SL_VDD_RAIL[0], x + 80, rows[-1] + 80)


def to_vss(d, x, rows):
    d.box("metal1", x - 80, rows[0] - 80, x + 80, SL_VSS_RAIL[1])


def control_line(d, x_from, x_line, y=STACK_Y):
    """Output from a metal2 column at x_from across to its metal4 line, which runs to the top edge."""
    step = 145 if x_from < x_line else -145
    d.box("metal2", x_from - step, y - 100, x_line + (100 if step > 0 else -100), y + 100)
    d.box("metal2", x_line - 100, y - 145, x_line + 100, y + 145)
    d.via(2, x_line, y)
    d.box("metal3", x_line - 100, y - 360, x_line + 100, y + 360)
    d.via(3, x_line, y)
    d.box("metal4", x_line - 100, y - 145, x_line + 100, SL_STRIP_HEIGHT)
    d.label("metal4", "out", x_line - 100, SL_STRIP_HEIGHT - 400, x_line + 100, SL_STRIP_HEIGHT)


def strip(d, name, p_top, well_top=WELL_TOP):
    """Rails, n-well and p implant across the cell, from -dx to its right edge."""
    left, right = -d.dx, WIDTHS[name] - d.dx
    d.box("metal1", left, SL_VDD_RAIL[0], right, SL_VDD_RAIL[1])
    d.box("metal1", left, SL_VSS_RAIL[0], right, SL_VSS_RAIL[1])
    d.box("nwell", left, 0, right, well_top)
    d.box("psd", left, PSD_BOTTOM, right, p_top + 300)
    d.label("metal1", "vdd", left, SL_VDD_RAIL[0], right, SL_VDD_RAIL[1])
    d.label("metal1", "vss", left, SL_VSS_RAIL[0], right, SL_VSS_RAIL[1])
    return left, right


def buffer(d, pitch, p_widths, n_widths, channel_y):
    """Two inverters sharing their supply terminal: mid | in | vdd/vss | mid | out, from x 0. The in
    head sits under the p devices at the mid terminal and the mid head on its gate in the channel;
    out joins its drains on metal2, so that no metal1 crosses the channel beside that head. Returns
    the out x and the contact rows of the p and n out drains."""
    xs = (0, pitch, pitch + 510)
    terminals = [(x, True) for x in xs]
    p_rows = diffusion(d, terminals, p_widths, P_BOTTOM)
    n_rows = diffusion(d, terminals, n_widths, N_BOTTOM)
    in_x, mid_x = pitch // 2, pitch + 255
    gate(d, in_x, HEAD_Y, N_BOTTOM + n_widths[0] + 180)
    gate(d, mid_x, P_BOTTOM - 180, N_BOTTOM + n_widths[1] + 180)
    head_below(d, in_x, 0)

    to_vdd(d, xs[1], p_rows[1])
    to_vss(d, xs[1], n_rows[1])
    ntap(d, in_x + 65 + 70 + 205)
    ptap(d, xs[1])

    pad(d, mid_x, channel_y)
    d.box("metal1", -80, p_rows[0][0] - 80, 80, n_rows[0][-1] + 80)
    d.box("metal1", -80, channel_y - 80, mid_x + 130, channel_y + 80)
    return xs[2], p_rows[2], n_rows[2]


def lp_driver(layout, left):
    cell = layout.create_cell("lp_driver")
    d = Placed(layout, cell, 3620 - left)
    strip(d, "lp_driver", P_BOTTOM + 600)
    out_x, p_out, n_out = buffer(d, 570, (300, 600), (150, 300), 3180)
    via_pad(d, out_x, p_out[0])
    via_pad(d, out_x, n_out[0], "right")
    d.box("metal2", out_x - 100, p_out[0] - 145, out_x + 100, STACK_Y + 145)
    control_line(d, out_x, CONTROL_X["lp"] - left - d.dx)
    d.box("metal2", -100, 0, 100, HEAD_Y + 145)
    d.label("metal2", "in", -100, 0, 100, 400)
    return cell


def sl_en_main_driver(layout, left):
    cell = layout.create_cell("sl_en_main_driver")
    d = Placed(layout, cell, 460)
    _, right = strip(d, "sl_en_main_driver", P_BOTTOM + 2000)
    out_x, p_out, n_out = buffer(d, 510, (600, 2000), (500, 400), 3180)

    # out onto track B
    via_pad(d, out_x, TRACK_B_Y)
    via_pad(d, out_x, n_out[0])
    d.box("metal2", out_x - 100, TRACK_B_Y - 145, out_x + 100, n_out[0] + 145)
    track_via(d, out_x, TRACK_B_Y)
    d.box("metal3", out_x - 145, SL_TRACK_B[0], right, SL_TRACK_B[1])
    d.label("metal3", "out", right - 400, SL_TRACK_B[0], right, SL_TRACK_B[1])

    # in, shared with pch_main_driver
    d.box("metal2", -100, 0, 100, JOIN_Y + 145)
    track_via(d, 0, JOIN_Y)
    d.box("metal3", -d.dx, JOIN_TRACK[0], 145, JOIN_TRACK[1])
    d.label("metal2", "in", -100, 0, 100, 400)
    return cell


def sl_en_pre_driver(layout, left):
    """Both inverters stacked in one pair of columns, which saves a column: the out stage sits below
    the in stage among the p devices and above it among the n devices, so the in gate crosses the
    channel and each half of the mid gate has its head beside the mid drain that feeds it."""
    cell = layout.create_cell("sl_en_pre_driver")
    d = Placed(layout, cell, 515)
    source, drain, gate_x = 0, 510, 255
    p_out = (P_BOTTOM, P_BOTTOM + 600)    # M3
    p_in = (2200, 2500)                   # M1
    n_in = (3120, 3420)                   # M2
    n_out = (4150, 4450)                  # M4
    well_top, channel_y = 2810, 2810
    p_head_y, n_head_y = 1690, 3930
    _, right = strip(d, "sl_en_pre_driver", p_in[1], well_top)

    terminals = [(source, True), (drain, True)]
    rows = {}
    for name, (low, high) in (("p_out", p_out), ("p_in", p_in), ("n_in", n_in), ("n_out", n_out)):
        rows[name] = diffusion(d, terminals, (high - low,), low)

    # gates and their heads
    gate(d, gate_x, p_out[0] - 180, p_head_y)
    d.box("gatpoly", gate_x - 65, p_head_y - 150, drain + 150, p_head_y + 150)
    d.contact(drain, p_head_y)
    gate(d, gate_x, p_in[0] - 180, n_in[1] + 180)
    d.box("gatpoly", source - 150, channel_y - 150, gate_x + 65, channel_y + 150)
    d.contact(source, channel_y)
    d.box("gatpoly", gate_x - 65, n_head_y - 150, drain + 150, n_head_y + 150)
    gate(d, gate_x, n_head_y, n_out[1] + 180)
    d.contact(drain, n_head_y)

    # supplies
    d.box("metal1", source - 80, SL_VDD_RAIL[0], source + 80, rows["p_in"][0][0] + 80)
    d.box("metal1", source - 80, rows["n_in"][0][0] - 80, source + 80, SL_VSS_RAIL[1])
    ntap(d, source)
    ptap(d, source)

    # mid
    d.box("metal1", drain - 80, p_head_y - 80, drain + 80, n_head_y + 80)
    for y in (p_head_y, n_head_y):
        d.box("metal1", drain - 130, y - 80, drain + 130, y + 80)

    # out onto track A
    via_pad(d, drain, rows["p_out"][1][0], "right")
    via_pad(d, drain, rows["n_out"][1][0], "right")
    d.box("metal2", drain - 100, TRACK_A_Y - 145, drain + 100, rows["n_out"][1][0] + 145)
    track_via(d, drain, TRACK_A_Y)
    d.box("metal3", drain - 145, SL_TRACK_A[0], right, SL_TRACK_A[1])
    d.box("metal3", -d.dx, SL_TRACK_B[0], right, SL_TRACK_B[1])
    d.label("metal3", "out", right - 400, SL_TRACK_A[0], right, SL_TRACK_A[1])

    # in, shared with pch_pre_driver
    via_pad(d, source, channel_y, "wide")
    d.box("metal2", source - 100, 0, source + 100, channel_y + 145)
    track_via(d, source, JOIN_Y)
    d.box("metal3", source - 145, JOIN_TRACK[0], right, JOIN_TRACK[1])
    d.label("metal2", "in", source - 100, 0, source + 100, 400)
    return cell


def pch_main_driver(layout, left):
    """p devices out | en | stack | mid | vdd | in | mid. The n devices keep their own pitch
    (vss | en | out | mid | vss | in | mid), and each gate jogs between the two in the channel."""
    cell = layout.create_cell("pch_main_driver")
    d = Placed(layout, cell, 460)
    _, right = strip(d, "pch_main_driver", P_BOTTOM + 1600)
    mid_y, out_y, jog_y = 2740, 3160, 3310

    p_rows = diffusion(d, [(0, True), (410, False), (820, True), (1330, True)], (1600, 1600, 600), P_BOTTOM)
    n_rows = diffusion(d, [(-160, True), (350, True), (920, True), (1490, True)], (1600, 500, 200), N_BOTTOM)
    en_p, mid_p, in_p = 255, 565, 1075
    en_n, mid_n, in_n = 95, 635, 1205

    # gates and their heads
    head_below(d, en_p, 0)
    gate(d, en_p, HEAD_Y, jog_y)
    jog(d, en_p, en_n, jog_y)
    gate(d, en_n, jog_y, N_BOTTOM + 1600 + 180)
    gate(d, mid_p, P_BOTTOM - 180, mid_y)
    pad(d, 650, mid_y)
    gate(d, mid_n, mid_y, N_BOTTOM + 500 + 180)
    head_below(d, in_p, 1330)
    gate(d, in_p, HEAD_Y, jog_y)
    jog(d, in_p, in_n, jog_y)
    gate(d, in_n, jog_y, N_BOTTOM + 200 + 180)

    # supplies and ties
    to_vdd(d, 820, p_rows[2])
    ntap(d, 700)
    for x, rows in ((-160, n_rows[0]), (920, n_rows[2])):
        to_vss(d, x, rows)
    ptap(d, 1000)

    # mid
    d.box("metal1", 1330 - 80, p_rows[3][0], 1330 + 80, mid_y + 80)
    d.box("metal1", 1490 - 80, mid_y - 80, 1490 + 80, n_rows[3][0])
    d.box("metal1", 520, mid_y - 80, 1490 + 80, mid_y + 80)

    # out to the pch_main line
    d.box("metal1", -80, p_rows[0][0], 80, out_y + 80)
    d.box("metal1", -80, out_y - 80, 350 + 80, out_y + 80)
    d.box("metal1", 350 - 80, out_y - 80, 350 + 80, n_rows[1][0])
    via_pad(d, 350, STACK_Y)
    control_line(d, 350, CONTROL_X["pch_main"] - left - d.dx)

    # pins, en shared with sl_en_main_driver
    d.box("metal2", 1330 - 100, 0, 1330 + 100, HEAD_Y + 145)
    d.label("metal2", "in", 1330 - 100, 0, 1330 + 100, 400)
    d.box("metal2", -100, HEAD_Y - 145, 100, JOIN_Y + 145)
    track_via(d, 0, JOIN_Y)
    d.box("metal3", -145, JOIN_TRACK[0], right, JOIN_TRACK[1])
    d.label("metal3", "en", right - 400, JOIN_TRACK[0], right, JOIN_TRACK[1])
    return cell


def pch_pre_driver(layout, left):
    """p devices mid | en | stack | in | vdd | mid | out. The n devices keep their own pitch
    (vss | en | mid | in | vss | mid | out), and en jogs between the two in the channel. The n devices
    end 0.31 um inside the right edge, clear of the searchline strip's n-well."""
    cell = layout.create_cell("pch_pre_driver")
    d = Placed(layout, cell, 460)
    _, right = strip(d, "pch_pre_driver", P_BOTTOM + 1200)
    in_y, mid_y, jog_y = 2500, 2900, 3310

    p_rows = diffusion(d, [(0, True), (410, False), (820, True), (1330, True)], (600, 600, 1200), P_BOTTOM)
    n_rows = diffusion(d, [(-200, True), (310, True), (820, True), (1330, True)], (300, 300, 400), N_BOTTOM)
    en_p, in_x, mid_x = 255, 565, 1075
    en_n = 55

    # gates and their heads
    head_below(d, en_p, 0)
    gate(d, en_p, HEAD_Y, jog_y)
    jog(d, en_p, en_n, jog_y)
    gate(d, en_n, jog_y, N_BOTTOM + 300 + 180)
    gate(d, in_x, P_BOTTOM - 180, N_BOTTOM + 300 + 180)
    pad(d, 650, in_y)
    gate(d, mid_x, P_BOTTOM - 180, N_BOTTOM + 400 + 180)
    pad(d, 1135, mid_y)

    # supplies and ties
    to_vdd(d, 820, p_rows[2])
    ntap(d, 820)
    for x, rows in ((-200, n_rows[0]), (820, n_rows[2])):
        to_vss(d, x, rows)
    ptap(d, 820)

    # mid
    d.box("metal1", -80, p_rows[0][0], 80, mid_y + 80)
    d.box("metal1", 310 - 80, mid_y - 80, 310 + 80, n_rows[1][0])
    d.box("metal1", -80, mid_y - 80, 1135 + 130, mid_y + 80)

    # out to the pch_pre_b line
    via_pad(d, 1330, p_rows[3][-1])
    via_pad(d, 1330, n_rows[3][0])
    d.box("metal2", 1330 - 100, p_rows[3][-1] - 145, 1330 + 100, STACK_Y + 145)
    control_line(d, 1330, CONTROL_X["pch_pre_b"] - left - d.dx)

    # pins, en shared with sl_en_pre_driver
    via_pad(d, 650, in_y, "wide")
    d.box("metal2", 650 - 100, 0, 650 + 100, in_y + 145)
    d.label("metal2", "in", 650 - 100, 0, 650 + 100, 400)
    d.box("metal2", -100, HEAD_Y - 145, 100, JOIN_Y + 145)
    track_via(d, 0, JOIN_Y)
    d.box("metal3", -d.dx, JOIN_TRACK[0], 145, JOIN_TRACK[1])
    d.label("metal3", "en", -d.dx, JOIN_TRACK[0], -d.dx + 400, JOIN_TRACK[1])

    # enable tracks on to the searchline strip
    for y_range in (SL_TRACK_A, SL_TRACK_B):
        d.box("metal3", -d.dx, y_range[0], right, y_range[1])
    return cell


def ctrl_driver(layout, left):
    """The we driver, drawn as the drivers below the row end in the strip's lower 5.6 um, with its
    output stage in two fingers. A strap lifts vss to the rail on the top edge, which faces the
    array once the strip is mirrored."""
    cell = layout.create_cell("ctrl_driver")
    d = Placed(layout, cell, ROW_END_WIDTH - 2200)
    _, right = strip(d, "ctrl_driver", P_BOTTOM + 1000)
    pitch, channel_y, track_y = 510, 3180, sum(WR_TRACK_WE) // 2
    xs = (0, pitch, pitch + 510, pitch + 1020)
    p_rows = diffusion(d, [(x, True) for x in xs], (600, 1000, 1000), P_BOTTOM)
    n_rows = diffusion(d, [(x, True) for x in xs], (300, 500, 500), N_BOTTOM)
    in_x, mid_x, mid_x2 = pitch // 2, pitch + 255, pitch + 765
    gate(d, in_x, HEAD_Y, N_BOTTOM + 300 + 180)
    head_below(d, in_x, 0)
    for x in (mid_x, mid_x2):
        gate(d, x, P_BOTTOM - 180, N_BOTTOM + 500 + 180)
    d.box("gatpoly", mid_x - 65, channel_y - 65, mid_x2 + 65, channel_y + 65)
    pad(d, mid_x, channel_y)

    # supplies and ties
    for x in (xs[1], xs[3]):
        to_vdd(d, x, p_rows[xs.index(x)])
        to_vss(d, x, n_rows[xs.index(x)])
    ntap(d, in_x + 65 + 70 + 205)
    ptap(d, xs[1])
    d.box("metal1", -d.dx, WR_VSS_RAIL[0], right, WR_VSS_RAIL[1])
    d.box("metal1", right - 400, SL_VSS_RAIL[0], right - 240, WR_VSS_RAIL[1])
    d.box("metal1", -d.dx + 240, SL_VSS_RAIL[0], -d.dx + 400, WR_VSS_RAIL[1])
    d.label("metal1", "vss", -d.dx, WR_VSS_RAIL[0], right, WR_VSS_RAIL[1])

    # mid
    d.box("metal1", -80, p_rows[0][0] - 80, 80, n_rows[0][-1] + 80)
    d.box("metal1", -80, channel_y - 80, mid_x + 130, channel_y + 80)

    # out onto the we track
    out_x = xs[2]
    via_pad(d, out_x, track_y)
    via_pad(d, out_x, n_rows[2][0])
    d.box("metal2", out_x - 100, track_y - 145, out_x + 100, n_rows[2][0] + 145)
    track_via(d, out_x, track_y)
    d.box("metal3", out_x - 145, WR_TRACK_WE[0], right, WR_TRACK_WE[1])
    d.label("metal3", "out", right - 400, WR_TRACK_WE[0], right, WR_TRACK_WE[1])

    # in, on the macro's top edge once mirrored
    d.box("metal2", -100, 0, 100, HEAD_Y + 145)
    d.label("metal2", "in", -100, 0, 100, 400)
    return cell


DRAWERS = {"lp_driver": lp_driver, "pch_main_driver": pch_main_driver, "sl_en_main_driver": sl_en_main_driver,
           "sl_en_pre_driver": sl_en_pre_driver, "pch_pre_driver": pch_pre_driver, "ctrl_driver": ctrl_driver}

os.makedirs("build/gds", exist_ok=True)
left = 0
for name, draw in DRAWERS.items():
    layout = new_layout()
    cell = draw(layout, left)
    path = f"build/gds/{name}.gds"
    layout.write(path)
    box = cell.bbox()
    print(f"{name}: {box.width() / 1000:.3f} um by {box.height() / 1000:.3f} um at x {left / 1000:.3f} um "
          f"of the corner, written to {path}")
    left = (left + WIDTHS[name]) % ROW_END_WIDTH

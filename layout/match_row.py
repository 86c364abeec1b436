import os
import pya

# device sizes, as in spice/match_row.sp and its leaves
CELL_NMOS = ("nmos", "0.3u", "0.13u")
CELL_PMOS = ("pmos", "0.15u", "0.2u")
PRECHARGE_PRE = ("pmos", "0.3u", "0.13u")
PRECHARGE_GATE_P = ("pmos", "0.15u", "0.13u")
PRECHARGE_GATE_N = ("nmos", "0.3u", "0.13u")
PRECHARGE_MAIN_DRIVE_P = ("pmos", "0.5u", "0.13u")
PRECHARGE_MAIN_DRIVE_N = ("nmos", "0.3u", "0.13u")
PRECHARGE_MAIN = ("pmos", "0.8u", "0.13u")
SENSE_KEEPER = ("pmos", "0.15u", "1.0u")
SENSE_P = ("pmos", "1.0u", "0.13u")
SENSE_N = ("nmos", "0.15u", "0.13u")
MATCH_P = ("pmos", "0.6u", "0.13u")
MATCH_N = ("nmos", "0.3u", "0.13u")

OUTPUT = "build/gds/match_row.gds"

# pitches and heights in nm; bit 11 sits next to the row end, bit 0 at the far end
CELL_PITCH = 10200
ROW_BOTTOM = -2030
ROW_TOP = 4480
PMOS_Y = 2600

# horizontal tracks: M3 rails along the row and M1 levels for local nets; the matchlines run on
# M5 straight above the compare stacks, because on M3 beside the supply rails, or reached by long
# stubs, their wiring capacitance was two to three times as large
WL_Y = -1750
VSS_Y = 750
ML_Y = 150
ML_END_Y = 1260
MLM_FEED_Y = 3000
VDD_Y = 2200
BOTTOM_LEVELS = (-920, -1320)
MIDDLE_LEVELS = (720, 1110, 1500, 1890)
TOP_LEVELS = (3800, 4200)
NMOS_HEAD = -400
PMOS_HEAD = 400

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("match_row")

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0)}
PINS = {"metal1": (8, 2), "metal3": (30, 2), "metal4": (50, 2)}
TEXTS = {"metal1": (8, 25), "metal3": (30, 25), "metal4": (50, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def label(metal, text, x1, y1, x2, y2):
    pin = layout.layer(*PINS[metal])
    top.shapes(pin).insert(pya.Box(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXTS[metal])).insert(pya.Text(text, pya.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


# kit devices, one PCell variant per size
devices = {}


def device(size):
    if size not in devices:
        kind, width, length = size
        cell = layout.create_cell(kind, "SG13_dev", {"w": width, "l": length, "ng": "1"})
        contacts = sorted({(shape.box.left + shape.box.right) // 2 for shape in cell.shapes(layer["cont"]).each()})
        gate = next(cell.shapes(layer["gatpoly"]).each()).box
        activ = cell.bbox_per_layer(layer["activ"])
        devices[size] = dict(cell=cell, left=contacts[0], pitch=contacts[-1] - contacts[0],
                             gate=(gate.left + gate.right) // 2 - contacts[0], length=gate.width(),
                             height=activ.height(), poly=(gate.bottom, gate.top))
    return devices[size]


def strip(size, x, y, nets):
    """Devices in series on one diffusion, left contact at x, Activ bottom at y; nets alternate contact, gate."""
    info = device(size)
    count = len(nets) // 2
    for index in range(count):
        top.insert(pya.CellInstArray(info["cell"].cell_index(), pya.Trans(x + index * info["pitch"] - info["left"], y)))
    contacts = [(x + index * info["pitch"], nets[2 * index]) for index in range(count + 1)]
    gates = [(x + index * info["pitch"] + info["gate"], nets[2 * index + 1]) for index in range(count)]
    return dict(contacts=contacts, gates=gates, y=y, top=y + info["height"], length=info["length"], poly=info["poly"],
                pmos=size[0] == "pmos")


# vias and wires
def via1(x, y, pad="track"):
    """A via on a track needs no pad of its own; a contact or head gets one of the minimum area."""
    square("via1", x, y, 95)
    if pad != "track":
        low, high = {"centre": (215, 215), "up": (145, 285), "down": (285, 145)}[pad]
        box("metal1", x - 105, y - low, x + 105, y + high)


def via2(x, y):
    square("via2", x, y, 95)


def via3(x, y):
    square("via3", x, y, 95)


def stub(x, y_from, y_to, x_to=None):
    """Metal2 from a via at (x, y_from) to a track at y_to, at least the minimum area long."""
    low, high = min(y_from, y_to) - 145, max(y_from, y_to) + 145
    if high - low < 720:
        if y_to < y_from:
            low = high - 720
        else:
            high = low + 720
    box("metal2", x - 100, low, x + 100, high)
    if x_to is not None:
        box("metal2", min(x, x_to) - 100, y_to - 145, max(x, x_to) + 100, y_to + 145)


tracks = {}


def track(metal, y, net, x):
    tracks.setdefault((metal, y, net), []).append(x)


def draw_tracks():
    for (metal, y, net), xs in tracks.items():
        half = 105 if metal == "metal1" else (150 if net in ("vdd", "vss", "wl") else 100)
        low, high = min(xs) - 145, max(xs) + 145
        minimum = 430 if metal == "metal1" else 720
        if high - low < minimum:
            high = low + minimum
        box(metal, low, y - half, high, y + half)


def contact_via(terminal, y_device, pmos):
    x, _ = terminal
    y = y_device + 150
    via1(x, y, "down" if pmos else "up")
    return x, y


def to_m1(terminal, strip_info, y_track, net):
    x, y = contact_via(terminal, strip_info["y"], strip_info["pmos"])
    stub(x, y, y_track)
    via1(x, y_track)
    track("metal1", y_track, net, x)


def to_m3(terminal, strip_info, y_track, net):
    x, y = contact_via(terminal, strip_info["y"], strip_info["pmos"])
    stub(x, y, y_track)
    via2(x, y_track)
    track("metal3", y_track, net, x)


def stack_to_m5(x, y, net, from_metal2=True):
    if from_metal2:
        via2(x, y)
    box("metal3", x - 100, y - 145, x + 100, y + 575)
    via3(x, y)
    box("metal4", x - 100, y - 145, x + 100, y + 575)
    square("via4", x, y, 95)
    track("metal5", y, net, x)


def to_m5(terminal, strip_info, y_track, net):
    x, y = contact_via(terminal, strip_info["y"], strip_info["pmos"])
    stub(x, y, y_track)
    stack_to_m5(x, y_track, net)


def ml_stack(x, net, side):
    """Stack on an end contact of the compare stack up to the Metal5 matchline; its pads turn away
    from the searchline beside it."""
    via1(x, ML_Y, "up")
    box("metal2", x - 100, ML_Y - 145, x + 100, ML_Y + 575)
    via2(x, ML_Y)
    low, high = (x - 400, x + 100) if side < 0 else (x - 100, x + 400)
    for metal in ("metal3", "metal4"):
        box(metal, low, ML_Y - 145, high, ML_Y + 145)
    via3(x, ML_Y)
    square("via4", x, ML_Y, 95)
    track("metal5", ML_Y, net, x)


def gate_head(x, strip_info, side, y_head=None, x_head=None):
    """Poly from the gate to a contacted head, outside the diffusion; returns the head centre."""
    half = max(strip_info["length"] // 2, 65)
    if side == "out":
        if strip_info["pmos"]:
            y_head = strip_info["top"] + PMOS_HEAD
        else:
            y_head = strip_info["y"] + NMOS_HEAD
    edge = strip_info["y"] + (strip_info["poly"][0] if y_head < strip_info["y"] else strip_info["poly"][1])
    box("gatpoly", x - half, edge, x + half, y_head)
    x = x if x_head is None else x_head
    box("gatpoly", x - max(half, 150), y_head - 150, x + max(half, 150), y_head + 150)
    square("cont", x, y_head, 80)
    return y_head


def gate_to_m1(gate, strip_info, y_track, net):
    x, _ = gate
    y_head = gate_head(x, strip_info, "out")
    via1(x, y_head, "centre")
    stub(x, y_head, y_track)
    via1(x, y_track)
    track("metal1", y_track, net, x)


def gate_to_m3(gate, strip_info, y_track, net):
    x, _ = gate
    y_head = gate_head(x, strip_info, "out")
    via1(x, y_head, "centre")
    stub(x, y_head, y_track)
    via2(x, y_track)
    track("metal3", y_track, net, x)


def gate_on_track(gate, strip_info, y_track, net, x_head=None):
    """Head placed on a Metal1 track of the channel between the wells."""
    x, _ = gate
    gate_head(x, strip_info, "in", y_track, x_head)
    x = x if x_head is None else x_head
    box("metal1", x - 150, y_track - 105, x + 150, y_track + 105)
    track("metal1", y_track, net, x)


columns = {}


def column(x, y, net, metal2_up, metal3_up, pad):
    """Stack from a Metal1 pad up to a vertical Metal4 line that crosses the row."""
    via1(x, y, pad)
    for metal, upward in (("metal2", metal2_up), ("metal3", metal3_up)):
        low, high = (y - 145, y + 575) if upward else (y - 575, y + 145)
        box(metal, x - 100, low, x + 100, high)
    via2(x, y)
    via3(x, y)
    columns[net] = x


def contact_column(terminal, strip_info, net):
    # the Metal3 pad turns down, away from the vss rail
    x, y = terminal[0], strip_info["y"] + 150
    column(x, y, net, True, False, "up")


def gate_column(gate, strip_info, net):
    x, _ = gate
    y_head = gate_head(x, strip_info, "out")
    column(x, y_head, net, strip_info["pmos"], strip_info["pmos"], "centre")


def searchline(gate, strip_info, net, x_line):
    """Gate stack whose Metal3 steps aside, so that the Metal4 line runs at x_line."""
    x, _ = gate
    y = gate_head(x, strip_info, "out")
    via1(x, y, "centre")
    box("metal2", x - 100, y - 575, x + 100, y + 145)
    via2(x, y)
    box("metal3", min(x, x_line) - 145, y - 125, max(x, x_line) + 145, y + 125)
    via3(x_line, y)
    columns[net] = x_line


def ntap(x):
    y = PMOS_Y + 150
    box("activ", x - 180, y - 180, x + 180, y + 180)
    square("cont", x, y, 80)
    to_m3((x, "vdd"), dict(y=PMOS_Y, pmos=True), VDD_Y, "vdd")


def ptap(x):
    # taller than the devices beside it, for the minimum Activ and pSD areas
    box("activ", x - 150, -60, x + 150, 360)
    box("psd", x - 180, -200, x + 180, 500)
    square("cont", x, 150, 80)
    to_m3((x, "vss"), dict(y=0, pmos=False), VSS_Y, "vss")


# ternary cells: latch 1, compare stack and latch 0 in the p-substrate, latch pull-ups in the n-well
def tcam_cell(x0, bit, ml):
    # the positions below assume the 510 nm contact pitch of the cell's n-devices
    assert device(CELL_NMOS)["pitch"] == 510
    latch1 = strip(CELL_NMOS, x0 + 150, 0, ["bl1", "wl", "d1", "d1b", "vss", "d1", "d1b", "wl", "bl1b"])
    compare = strip(CELL_NMOS, x0 + 3720, 0, ["ml", "d1", "x1", "slb", "vss", "sl", "x0", "d0", "ml"])
    for x, _ in compare["contacts"][1::2]:
        box("metal1", x - 105, 5, x + 105, 435)
    latch0 = strip(CELL_NMOS, x0 + 7290, 0, ["bl0", "wl", "d0", "d0b", "vss", "d0", "d0b", "wl", "bl0b"])
    pull1 = strip(CELL_PMOS, x0 + 660, PMOS_Y, ["d1", "d1b", "vdd", "d1", "d1b"])
    pull0 = strip(CELL_PMOS, x0 + 7800, PMOS_Y, ["d0", "d0b", "vdd", "d0", "d0b"])
    local = {name: f"{name}_{bit}" for name in ("d1", "d1b", "d0", "d0b")}
    level = {"d1": 0, "d0": 0, "d1b": 1, "d0b": 1}

    # bit and search lines
    contact_column(latch1["contacts"][0], latch1, f"bl1_{bit}")
    contact_column(latch1["contacts"][4], latch1, f"bl1b_{bit}")
    contact_column(latch0["contacts"][0], latch0, f"bl0_{bit}")
    contact_column(latch0["contacts"][4], latch0, f"bl0b_{bit}")
    # searchlines 1.2 um apart and clear of the matchline stacks; side by side above their
    # gates, sl and slb coupled 1.3 fF in every row, which each search charges
    searchline(compare["gates"][1], compare, f"slb_{bit}", x0 + 4130)
    searchline(compare["gates"][2], compare, f"sl_{bit}", x0 + 5350)

    # rails
    for strip_info in (latch1, latch0):
        gate_to_m3(strip_info["gates"][0], strip_info, WL_Y, "wl")
        gate_to_m3(strip_info["gates"][3], strip_info, WL_Y, "wl")
        to_m3(strip_info["contacts"][2], strip_info, VSS_Y, "vss")
    to_m3(compare["contacts"][2], compare, VSS_Y, "vss")
    ml_stack(compare["contacts"][0][0], ml, -1)
    ml_stack(compare["contacts"][4][0], ml, 1)
    to_m3(pull1["contacts"][1], pull1, VDD_Y, "vdd")
    to_m3(pull0["contacts"][1], pull0, VDD_Y, "vdd")

    # storage nodes: a shared stub where the pull-up drain sits above the pull-down drain
    for name, nstrip, pstrip in (("d1", latch1, pull1), ("d0", latch0, pull0)):
        x, y = contact_via(nstrip["contacts"][1], 0, False)
        contact_via(pstrip["contacts"][0], PMOS_Y, True)
        stub(x, y, PMOS_Y + 150)
        via1(x, MIDDLE_LEVELS[0])
        track("metal1", MIDDLE_LEVELS[0], local[name], x)
    for name, nstrip, pstrip in (("d1b", latch1, pull1), ("d0b", latch0, pull0)):
        y_track = MIDDLE_LEVELS[1]
        x_n, y_n = contact_via(nstrip["contacts"][3], 0, False)
        x_p, y_p = contact_via(pstrip["contacts"][2], PMOS_Y, True)
        stub(x_n, y_n, y_track)
        stub(x_p, y_p, y_track, x_to=x_n)
        via1(x_n, y_track)
        track("metal1", y_track, local[name], x_n)

    # gates of the storage nodes
    for gate, strip_info in ((latch1["gates"][1], latch1), (latch1["gates"][2], latch1), (compare["gates"][0], compare),
                             (compare["gates"][3], compare), (latch0["gates"][1], latch0), (latch0["gates"][2], latch0)):
        gate_to_m1(gate, strip_info, BOTTOM_LEVELS[level[gate[1]]], local[gate[1]])
    for strip_info in (pull1, pull0):
        for gate in strip_info["gates"]:
            gate_to_m1(gate, strip_info, TOP_LEVELS[level[gate[1]]], local[gate[1]])

    # links between the three channels
    for name, x in (("d1", x0 + 2700), ("d1b", x0 + 3210), ("d0", x0 + 6270), ("d0b", x0 + 6780)):
        bottom, top_level = BOTTOM_LEVELS[level[name]], TOP_LEVELS[level[name]]
        middle = MIDDLE_LEVELS[level[name]]
        stub(x, bottom, top_level)
        for y in (bottom, middle, top_level):
            via1(x, y)
            track("metal1", y, local[name], x)

    # well ties
    ptap(x0 + 9840)
    ntap(x0 + 4230)


for position in range(12):
    bit = 11 - position
    tcam_cell(position * CELL_PITCH, bit, "mlp" if bit >= 9 else "mlm")

# main segment rail joins its feed past the pre-search cells, between two bitline columns
JOIN_X = 3 * CELL_PITCH - 300
box("metal4", JOIN_X - 100, ML_Y - 145, JOIN_X + 100, MLM_FEED_Y + 145)
for y in (ML_Y, MLM_FEED_Y):
    square("via4", JOIN_X, y, 95)
    track("metal5", y, "mlm", JOIN_X)


def shared_stub(terminals, y_low, y_high):
    """One Metal2 strap for contacts of one net that sit almost above each other."""
    xs = [x for x, _ in terminals]
    box("metal2", min(xs) - 100, y_low - 145, max(xs) + 100, y_high + 145)


def sense(x_gate, ml, miss, keeper_level, ml_rail):
    """Skewed inverter with its gate poly run across the channel, keeper to the right."""
    lower = strip(SENSE_N, x_gate - 285, 0, [miss, ml, "vss"])
    upper = strip(SENSE_P, x_gate - 255, PMOS_Y, [miss, ml, "vdd"])
    keeper = strip(SENSE_KEEPER, x_gate + 765, PMOS_Y, ["vdd", miss, ml])
    x_n, y_n = contact_via(lower["contacts"][0], 0, False)
    x_p, y_p = contact_via(upper["contacts"][0], PMOS_Y, True)
    shared_stub([lower["contacts"][0], upper["contacts"][0]], y_n, y_p)
    via1((x_n + x_p) // 2, MIDDLE_LEVELS[1 if miss == "mlm_miss" else 0])
    track("metal1", MIDDLE_LEVELS[1 if miss == "mlm_miss" else 0], miss, (x_n + x_p) // 2)
    to_m3(lower["contacts"][1], lower, VSS_Y, "vss")
    to_m3(upper["contacts"][1], upper, VDD_Y, "vdd")
    to_m3(keeper["contacts"][0], keeper, VDD_Y, "vdd")
    gate_on_track(lower["gates"][0], lower, MIDDLE_LEVELS[2], ml)
    gate_on_track(upper["gates"][0], upper, MIDDLE_LEVELS[2], ml)
    gate_on_track(keeper["gates"][0], keeper, keeper_level, miss)

    # the keeper drain carries the inverter input to the segment rail
    x, y = contact_via(keeper["contacts"][1], PMOS_Y, True)
    stub(x, min(ml_rail, MIDDLE_LEVELS[2]), max(ml_rail, y))
    stack_to_m5(x, ml_rail, ml)
    via1(x, MIDDLE_LEVELS[2])
    track("metal1", MIDDLE_LEVELS[2], ml, x)
    return keeper["contacts"][1][0]


# row end: match gate, the two senses, precharge
X_PRE = -1000
X_MAIN = X_PRE - 1020
X_DRIVE = X_MAIN - 1530
X_GATE_LP = X_DRIVE - 1620
X_SENSE_M = X_GATE_LP - 2800
X_SENSE_P = X_SENSE_M - 3000
X_MATCH = X_SENSE_P - 2000
ROW_LEFT = X_MATCH - 600
ROW_RIGHT = 12 * CELL_PITCH

# match gate, a nand of the two sense outputs with the gates run straight across
lower = strip(MATCH_N, X_MATCH, 0, ["match", "mlp_miss", "vss", "mlm_miss", "match"])
upper = strip(MATCH_P, X_MATCH, PMOS_Y, ["vdd", "mlp_miss", "match_stack", "mlm_miss", "match"])
to_m1(lower["contacts"][0], lower, MIDDLE_LEVELS[2], "match")
to_m3(lower["contacts"][1], lower, VSS_Y, "vss")
to_m3(upper["contacts"][0], upper, VDD_Y, "vdd")
x, y = contact_via(lower["contacts"][2], 0, False)
contact_via(upper["contacts"][2], PMOS_Y, True)
stub(x, y, PMOS_Y + 150)
via1(x, MIDDLE_LEVELS[2])
track("metal1", MIDDLE_LEVELS[2], "match", x)
for index, level in ((0, 0), (1, 1)):
    net = lower["gates"][index][1]
    gate_on_track(lower["gates"][index], lower, MIDDLE_LEVELS[level], net)
    gate_on_track(upper["gates"][index], upper, MIDDLE_LEVELS[level], net)

# senses, drawn alike
sense(X_SENSE_P, "mlp", "mlp_miss", MIDDLE_LEVELS[0], ML_END_Y)
sense(X_SENSE_M, "mlm", "mlm_miss", MIDDLE_LEVELS[1], MLM_FEED_Y)
ptap(X_SENSE_P + 1500)

# low-power gating of the main precharge
lower = strip(PRECHARGE_GATE_N, X_GATE_LP, 0, ["gate_lp", "lp", "lp_stack", "mlp_miss", "vss"])
box("metal1", lower["contacts"][1][0] - 105, 5, lower["contacts"][1][0] + 105, 435)
upper = strip(PRECHARGE_GATE_P, X_GATE_LP - 30, PMOS_Y, ["gate_lp", "lp", "vdd", "mlp_miss", "gate_lp"])
gate_column(lower["gates"][0], lower, "lp")
gate_column(upper["gates"][0], upper, "lp")
gate_on_track(lower["gates"][1], lower, MIDDLE_LEVELS[0], "mlp_miss")
gate_on_track(upper["gates"][1], upper, MIDDLE_LEVELS[0], "mlp_miss", lower["gates"][1][0])
x_n, y_n = contact_via(lower["contacts"][0], 0, False)
x_p, y_p = contact_via(upper["contacts"][0], PMOS_Y, True)
shared_stub([lower["contacts"][0], upper["contacts"][0]], y_n, y_p)
via1(x_n, MIDDLE_LEVELS[2])
track("metal1", MIDDLE_LEVELS[2], "gate_lp", x_n)
to_m1(upper["contacts"][2], upper, MIDDLE_LEVELS[2], "gate_lp")
to_m3(lower["contacts"][2], lower, VSS_Y, "vss")
to_m3(upper["contacts"][1], upper, VDD_Y, "vdd")

lower = strip(PRECHARGE_MAIN_DRIVE_N, X_DRIVE, 0, ["pch_main_b", "pch_main", "main_stack", "gate_lp", "vss"])
box("metal1", lower["contacts"][1][0] - 105, 5, lower["contacts"][1][0] + 105, 435)
upper = strip(PRECHARGE_MAIN_DRIVE_P, X_DRIVE, PMOS_Y, ["pch_main_b", "pch_main", "vdd", "gate_lp", "pch_main_b"])
gate_column(lower["gates"][0], lower, "pch_main")
gate_column(upper["gates"][0], upper, "pch_main")
gate_on_track(lower["gates"][1], lower, MIDDLE_LEVELS[2], "gate_lp")
gate_on_track(upper["gates"][1], upper, MIDDLE_LEVELS[2], "gate_lp")
x, y = contact_via(lower["contacts"][0], 0, False)
contact_via(upper["contacts"][0], PMOS_Y, True)
stub(x, y, PMOS_Y + 150)
via1(x, MIDDLE_LEVELS[3])
track("metal1", MIDDLE_LEVELS[3], "pch_main_b", x)
to_m1(upper["contacts"][2], upper, MIDDLE_LEVELS[3], "pch_main_b")
to_m3(lower["contacts"][2], lower, VSS_Y, "vss")
to_m3(upper["contacts"][1], upper, VDD_Y, "vdd")

upper = strip(PRECHARGE_MAIN, X_MAIN, PMOS_Y, ["vdd", "pch_main_b", "mlm"])
gate_on_track(upper["gates"][0], upper, MIDDLE_LEVELS[3], "pch_main_b")
to_m3(upper["contacts"][0], upper, VDD_Y, "vdd")
to_m5(upper["contacts"][1], upper, MLM_FEED_Y, "mlm")

upper = strip(PRECHARGE_PRE, X_PRE, PMOS_Y, ["vdd", "pch_pre_b", "mlp"])
gate_column(upper["gates"][0], upper, "pch_pre_b")
to_m3(upper["contacts"][0], upper, VDD_Y, "vdd")
# the drain's stack steps right on Metal3, clear of the pch_pre_b line above the gate
x, y = contact_via(upper["contacts"][1], PMOS_Y, True)
stub(x, y, ML_END_Y)
via2(x, ML_END_Y)
box("metal3", x - 145, ML_END_Y - 150, X_PRE + 700 + 145, ML_END_Y + 150)
stack_to_m5(X_PRE + 700, ML_END_Y, "mlp", from_metal2=False)

# the pre-search rail drops to the cells' level on the same Metal4 pad
box("metal4", X_PRE + 600, ML_Y - 145, X_PRE + 800, ML_END_Y)
square("via4", X_PRE + 700, ML_Y, 95)
track("metal5", ML_Y, "mlp", X_PRE + 700)

# supply rails and wordline run the whole row, so rows abut
for y, net in ((VSS_Y, "vss"), (VDD_Y, "vdd")):
    track("metal3", y, net, ROW_LEFT + 145)
    track("metal3", y, net, ROW_RIGHT - 145)
track("metal3", WL_Y, "wl", ROW_RIGHT - 145)
draw_tracks()

box("nwell", ROW_LEFT, PMOS_Y - 310, ROW_RIGHT, PMOS_Y + 1310)

# one implant over the row-end p-devices, whose own implants would sit too close
box("psd", X_MATCH - 330, PMOS_Y - 300, X_PRE + 840, PMOS_Y + 1300)

# vertical lines cross the whole row height, so rows stack
for net, x in columns.items():
    box("metal4", x - 100, ROW_BOTTOM, x + 100, ROW_TOP)
    label("metal4", net, x - 100, ROW_TOP - 400, x + 100, ROW_TOP)

# ports
label("metal3", "wl", ROW_RIGHT - 600, WL_Y - 150, ROW_RIGHT, WL_Y + 150)
label("metal3", "vdd", ROW_RIGHT - 600, VDD_Y - 150, ROW_RIGHT, VDD_Y + 150)
label("metal3", "vss", ROW_RIGHT - 600, VSS_Y - 150, ROW_RIGHT, VSS_Y + 150)
x_match = X_MATCH
label("metal1", "match", x_match - 145, MIDDLE_LEVELS[2] - 105, x_match + 145, MIDDLE_LEVELS[2] + 105)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"match_row: {(ROW_RIGHT - ROW_LEFT) / 1000:.3f} um by {(ROW_TOP - ROW_BOTTOM) / 1000:.3f} um, written to {OUTPUT}")

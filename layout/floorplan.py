"""Pitches and shared tracks of the drawn macro, in nm.

The row's numbers repeat those drawn by layout/match_row.py (tests/test_floorplan.py compares
them with its GDS). The periphery is drawn to them, so the array assembles by abutment.
"""

# the row, origin at the left edge of its row end, vss rail at the bottom
CELL_PITCH = 4300
ROW_HEIGHT = 3770
RAIL = 160
ROW_END_WIDTH = 13330
ROW_PITCH_WIDTH = 68630
# bit 0 is mirrored, and its matchline contact reaches past the pitch boundary
ROW_OVERHANG = 150

# left edge of each column's cell; a mirrored column is flipped about its own centre
COLUMN_X = {11: 14430, 10: 18730, 9: 23030, 8: 28830, 7: 33130, 6: 37430, 5: 41730, 4: 46030,
            3: 51430, 2: 55730, 1: 60030, 0: 64330}
MIRRORED = {10, 7, 5, 2, 0}
# tie columns of the row: (left edge, width); the middle one splits mlp from mlm
TIE_COLUMNS = ((13330, 1100), (27330, 1500), (50330, 1100))

# vertical lines of an unmirrored column, from its left edge: bitlines on metal2, searchlines
# on metal4, each 200 wide and running the full row height
BITLINE_X = {"bl1": 610, "bl1b": 1890, "bl0b": 2410, "bl0": 3690}
SEARCHLINE_X = {"slb": 1110, "sl": 3190}
# control lines of the row end on metal4, from the row's left edge
CONTROL_X = {"lp": 5250, "pch_main": 6990, "pch_pre_b": 12670}
# wordline on metal3, ending at the row's pitch boundary
WL_TRACK = (3300, 3500)

# Driver strips above and below the array are drawn with their vss rail on their top edge,
# which faces the array: the searchline strip sits below row 0 as drawn, and the write strip
# above row 15 mirrored about a horizontal axis.
SL_STRIP_HEIGHT = 5600
SL_VSS_RAIL = (5440, 5600)
SL_VDD_RAIL = (0, 300)
# metal3 enables: track A feeds every searchline driver; track B carries sl_en_main past
# bits 11 to 9 and steps down to track A in the split tie column. Beyond the split it is held
# at vss, so it lies 1.4 um from track A, where it adds little to sl_en_main.
SL_TRACK_A = (800, 1000)
SL_TRACK_B = (2400, 2600)

# write strip: vss rail on the top edge, we on metal3 across every column
WR_STRIP_HEIGHT = 10000
WR_VSS_RAIL = (9840, 10000)
WR_VDD_RAIL = (0, 300)
WR_TRACK_WE = (800, 1000)

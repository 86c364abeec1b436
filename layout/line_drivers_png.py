import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

CELLS = ("lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver")

# the five drivers side by side as they sit under the row end; lp_driver is mostly empty on the left
layout = pya.Layout()
layout.dbu = 0.001
corner = layout.create_cell("corner")
x = 0
for name in CELLS:
    layout.read(f"build/gds/{name}.gds")
    cell = layout.cell(name)
    corner.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))
    x += cell.bbox().right
save("doc/line_drivers.png", pya.DBox(3.3, -0.05, 13.4, 5.65), (1400, 790), layout=layout)

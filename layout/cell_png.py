import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

# one cell with the matchline pads that it shares at both edges
save("doc/tcam_cell_layout.png", pya.DBox(-0.25, -0.05, 4.55, 3.82), (640, 510), gds="build/gds/match_row.gds",
     cell="tcam_cell", hide=False)

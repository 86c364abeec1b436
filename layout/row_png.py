import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

# the row end, the first tie column and bits 11 and 10; the other cells repeat these two
save("doc/match_row.png", pya.DBox(-0.1, -0.05, 23.2, 3.82), (1400, 230), gds="build/gds/match_row.gds")

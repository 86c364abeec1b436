import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

save("doc/sl_driver.png", pya.DBox(-0.05, -0.05, 4.35, 5.65), (440, 565), gds="build/gds/sl_driver.gds")

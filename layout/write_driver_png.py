import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

save("doc/write_driver.png", pya.DBox(-0.05, -0.05, 4.35, 10.05), (300, 690), gds="build/gds/write_driver.gds")

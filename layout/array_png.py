import os
import sys

import pya

sys.path.insert(0, os.getcwd())
from layout.picture import save  # noqa: E402

layout = pya.Layout()
layout.read("build/gds/tcam16x12.gds")
box = layout.cell("tcam16x12").dbbox()
width = 700
save("doc/tcam16x12.png", box.enlarged(0.2, 0.2), (width, round(width * (box.height() + 0.4) / (box.width() + 0.4))),
     layout=layout)

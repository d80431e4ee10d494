import sys

import klayout.db as db

# One res_high_po unit, 1.41 x 10 um, with both heads contacted unless "open" is given.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("unit")


def box(pair, left, bottom, right, top_edge):
    top.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top_edge))


box((66, 20), 0, -2.3, 1.41, 12.3)
box((66, 13), 0, 0, 1.41, 10)
box((86, 20), -0.2, -2.5, 1.61, 12.5)
box((66, 44), 0.3, -2.0, 1.11, -1.81)
if "open" not in sys.argv[2:]:
    box((66, 44), 0.3, 11.81, 1.11, 12.0)
layout.write(sys.argv[1])

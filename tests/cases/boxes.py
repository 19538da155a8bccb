"""Write a GDS of one top cell from boxes given as LAYER/DATATYPE:X1,Y1,X2,Y2 in um."""
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("boxes")
for argument in sys.argv[2:]:
    layer, corners = argument.split(":")
    number, datatype = (int(part) for part in layer.split("/"))
    x1, y1, x2, y2 = (float(part) for part in corners.split(","))
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])

"""Write a GDS of boxes (four numbers) or polygons (more) given as LAYER/DATATYPE:X1,Y1,... in um. cell:NAME starts another top cell."""
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("boxes")
for argument in sys.argv[2:]:
    layer, corners = argument.split(":")
    if layer == "cell":
        top = layout.create_cell(corners)
        continue
    number, datatype = (int(part) for part in layer.split("/"))
    values = [float(part) for part in corners.split(",")]
    if len(values) == 4:
        shape = db.DBox(*values)
    else:
        shape = db.DPolygon([db.DPoint(values[k], values[k + 1]) for k in range(0, len(values), 2)])
    top.shapes(layout.layer(number, datatype)).insert(shape)
layout.write(sys.argv[1])

# Writes the reader's known-answer layout: $PYTHON_EXE synthetic.py OUT.gds
import sys

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("vga_core")
um = 1000


def shape(gds_layer, *points):
    index = layout.layer(gds_layer, 0)
    if not isinstance(points[0], tuple):
        x1, y1, x2, y2 = (round(value * um) for value in points)
        cell.shapes(index).insert(db.Box(x1, y1, x2, y2))
    else:
        cell.shapes(index).insert(db.Polygon([db.Point(round(x * um), round(y * um)) for x, y in points]))


# via3 array of 2 x 3 cuts (0.19 um, pitch 0.41 um) and one stray cut outside its box
for row in range(2):
    for column in range(3):
        x = column * 0.41
        y = row * 0.41
        shape(49, x, y, x + 0.19, y + 0.19)
shape(49, 5.0, 0.0, 5.19, 0.19)

# one via2 cut
shape(29, 0.0, 5.0, 0.19, 5.19)

# metal4 strap 10 um by 0.8 um along x, a stray square inside its box that touches nothing
shape(50, 0.0, 9.6, 10.0, 10.4)
shape(50, 4.0, 10.8, 4.5, 11.3)

# metal5 strap along y, 2 um wide for 4 um then 1 um wide for 6 um
shape(67, 20.0, 20.0, 22.0, 24.0)
shape(67, 20.5, 24.0, 21.5, 30.0)

# the same strap mirrored: 1 um wide for 6 um then 2 um wide for 4 um
shape(67, 30.5, 20.0, 31.5, 26.0)
shape(67, 30.0, 26.0, 32.0, 30.0)

# metal3 taper along x from 2 um to 1 um over 4 um
shape(30, (40.0, 0.0), (44.0, 0.5), (44.0, 1.5), (40.0, 2.0))

# TopMetal2 plate 20 um along x, 5 um wide
shape(134, 50.0, 0.0, 70.0, 5.0)

# metal2 line with a 1 um gap
shape(10, 0.0, 40.0, 4.0, 40.5)
shape(10, 5.0, 40.0, 9.0, 40.5)

options = db.SaveLayoutOptions()
options.format = "GDS2"
layout.write(sys.argv[1], options)

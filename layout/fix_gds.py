"""Adds the marker layers that Magic leaves out of IHP poly resistors, in place."""

import sys

import klayout.db as db

GATPOLY, SALBLOCK, POLYRES, PSD = (5, 0), (28, 0), (128, 0), (14, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)

layout = db.Layout()
layout.read(sys.argv[1])
index = {pair: layout.layer(*pair) for pair in (GATPOLY, SALBLOCK, POLYRES, PSD, EXTBLOCK, NSD)}
grow = int(round(0.18 / layout.dbu))

# Same shapes as the kit's KLayout cells. An rppd gets its poly and heads grown by 0.18 um with
# the salicide block, an rhigh the outline of its pSD on both layers.
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = db.Region(cell.shapes(index[GATPOLY])) + db.Region(cell.shapes(index[POLYRES]))
        marker = (body.sized(grow) + db.Region(cell.shapes(index[SALBLOCK]))).merged()
        cell.shapes(index[EXTBLOCK]).insert(marker)
    elif cell.name.startswith("rhigh"):
        outline = db.Region(cell.shapes(index[PSD]))
        cell.shapes(index[EXTBLOCK]).insert(outline)
        cell.shapes(index[NSD]).insert(outline)

layout.write(sys.argv[1])

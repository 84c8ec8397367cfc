"""Adds the marker layers that Magic leaves out of IHP poly resistors, in place."""

import sys

import klayout.db as db

GATPOLY, SALBLOCK, POLYRES = (5, 0), (28, 0), (128, 0)
EXTBLOCK, NSD = (111, 0), (7, 0)

layout = db.Layout()
layout.read(sys.argv[1])
index = {pair: layout.layer(*pair) for pair in (GATPOLY, SALBLOCK, POLYRES, EXTBLOCK, NSD)}
grow = int(round(0.18 / layout.dbu))

# Same shapes as the kit's KLayout cells: the poly and its heads grown by 0.18 um, with the salicide block.
for cell in layout.each_cell():
    if not cell.name.startswith(("rppd", "rhigh")):
        continue
    body = db.Region(cell.shapes(index[GATPOLY])) + db.Region(cell.shapes(index[POLYRES]))
    marker = (body.sized(grow) + db.Region(cell.shapes(index[SALBLOCK]))).merged()
    cell.shapes(index[EXTBLOCK]).insert(marker)
    if cell.name.startswith("rhigh"):
        cell.shapes(index[NSD]).insert(body.sized(grow).merged())

layout.write(sys.argv[1])

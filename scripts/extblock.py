"""Add EXTBlock (111/0) over every rppd cell of a Magic GDS, which Magic leaves out."""
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(block).insert(cell.bbox())
layout.write(target)

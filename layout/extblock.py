"""EXTBlock over rppd bodies, which Magic leaves out: python3 layout/extblock.py IN.gds OUT.gds"""
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
# The block is the body's SalBlock, as the kit's own rppd cell draws it.
salblock, polyres, extblock = (layout.layer(number, 0) for number in (28, 128, 111))
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(salblock)).interacting(bodies))
layout.write(target)

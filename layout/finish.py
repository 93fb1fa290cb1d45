"""Completes Magic's GDS of a drawn block with the EXTBlock of its rppd resistors."""

import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd, extblock = layout.layer(14, 0), layout.layer(111, 0)
resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
# Magic writes rppd without EXTBlock (111/0); the cell's own pSD encloses the resistor's poly
# by the 0.18 um that rule Rppd.d asks of EXTBlock, so EXTBlock takes its shape
for cell in resistors:
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(target)

import sys

import klayout.db as db

# Magic leaves nSD (7/0) and EXTBlock (111/0) off rhigh. The kit's PCell draws
# both over the resistor bodies and heads, so draw them over the extent of the
# resistor poly in every rhigh cell, clear of the cell's own substrate ring.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        poly = db.Region(cell.shapes(layout.layer(5, 0)))
        poly += db.Region(cell.shapes(layout.layer(128, 0)))
        if poly.is_empty():
            continue
        extent = db.Region(poly.bbox()).sized(int(0.2 / layout.dbu))
        extent &= db.Region(cell.shapes(layout.layer(14, 0)))
        for mark in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(mark).insert(extent)
    layout.write(path)

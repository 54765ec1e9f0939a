import sys

import klayout.db as db

# Magic leaves nSD (7/0) and EXTBlock (111/0) off rhigh. The kit's PCell draws
# both over the resistor bodies and heads, so draw them over the extent of the
# resistor poly in every rhigh cell, clear of the cell's own substrate ring.
#
# A cell that Magic writes a second time in one session (a block's resistor in
# the core's GDS) also comes out without the pSD (14/0) over its body, with pSD
# on its ring alone. The first write covers the ring's whole extent, so that
# is restored first.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    psd_layer = layout.layer(14, 0)
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh_"):
            continue
        poly = db.Region(cell.shapes(layout.layer(5, 0)))
        poly += db.Region(cell.shapes(layout.layer(128, 0)))
        if poly.is_empty():
            continue
        extent = db.Region(poly.bbox()).sized(int(0.2 / layout.dbu))
        psd = db.Region(cell.shapes(psd_layer))
        if not psd.is_empty() and not (extent - psd).is_empty():
            cell.shapes(psd_layer).insert(db.Region(psd.bbox()))
            psd = db.Region(cell.shapes(psd_layer))
        extent &= psd
        for mark in (layout.layer(7, 0), layout.layer(111, 0)):
            cell.shapes(mark).insert(extent)
    layout.write(path)

"""Add the rhigh layers that Magic leaves out of its GDS: EXTBlock (111/0) and nSD (7/0)."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
ADDED = [(7, 0), (111, 0)]
ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    grow = round(ENCLOSURE_UM / layout.dbu)
    poly_layer = layout.layer(*GATPOLY)
    marker_layer = layout.layer(*POLYRES)
    # each resistor cell gets both layers over its poly and its body
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(marker_layer))
        # a block placed in the macro comes with its layers already added
        if marker.is_empty() or not cell.shapes(layout.layer(*ADDED[1])).is_empty():
            continue
        body = (marker + db.Region(cell.shapes(poly_layer))).merged()
        grown = body.sized(grow).merged()
        for spec in ADDED:
            cell.shapes(layout.layer(*spec)).insert(grown)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])

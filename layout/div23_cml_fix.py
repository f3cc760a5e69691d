# ----------------------------------------------------------------------
# div23_cml_fix.py  EXTBlock over rppd resistors in Magic's GDS
# ----------------------------------------------------------------------
# Magic's GDS leaves EXTBlock (111/0) off rppd, so neither KLayout nor
# Magic's own GDS reader sees a resistor there. The kit's PCell covers the
# body and both heads; the shapes are merged so that neighbours in one
# array meet the 0.31 um EXTBlock spacing.

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_NM = 180
CLOSE_NM = 160


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    body_layer = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(body_layer))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        shapes = (heads + body).merged().sized(MARGIN_NM).sized(CLOSE_NM).sized(-CLOSE_NM)
        cell.shapes(block).insert(shapes)
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd body (128/0) found")
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: div23_cml_fix.py CELL.gds")
    main(sys.argv[1])

"""Add the EXTBlock layer that Magic leaves out around the kit's rppd resistors."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    poly = layout.layer(*POLY)
    extblock = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        body = cell.bbox_per_layer(poly) + cell.bbox_per_layer(polyres)
        cell.shapes(extblock).insert(body.enlarged(margin, margin))
        added += 1
    layout.write(path)
    return added


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock added in {add_extblock(path)} resistor cells")

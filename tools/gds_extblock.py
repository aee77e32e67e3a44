"""Add EXTBlock (111/0) over every rppd body (PolyRes, 128/0) of a GDS written by Magic, in place."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*POLYRES)
    if source is None:
        return 0
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(source).each():
            cell.shapes(target).insert(shape)
            count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock on {add_extblock(path)} resistor bodies")

"""Adds EXTBlock (111/0) over every rppd body that Magic wrote without it.

Magic's GDS output leaves the layer out of its rppd cells, and without it neither Magic nor
KLayout reads a resistor back from the GDS. The kit's own cell draws EXTBlock on the salicide
block, so every SalBlock shape of a generated rppd cell is copied. Run with the klayout module:
python3 layout/extblock.py CELL.gds ...
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(salblock))
        if region.is_empty():
            raise SystemExit(f"{path}: rppd cell {cell.name} has no SalBlock")
        cell.shapes(extblock).insert(region)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock added to {add_extblock(path)} rppd cells")

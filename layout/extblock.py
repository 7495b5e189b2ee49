"""Add the EXTBlock layer that Magic leaves out of its rppd cells.

Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS need
to tell the resistor body. The kit's own PCell draws EXTBlock over the salicide
block and the pSD of the contact heads, so each rppd cell gets the union of its
SalBlock (28/0) and pSD (14/0) shapes on 111/0. With a guard ring the ring's pSD
would be covered too, which breaks Rppd.c, so the cells draw rppd without one.
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(*SALBLOCK)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.lower().startswith("rppd"):
            continue
        region = db.Region(cell.shapes(salblock)) + db.Region(cell.shapes(psd))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no SalBlock or pSD to cover")
        cell.shapes(extblock).insert(region.merged())
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py LAYOUT.gds")
    print(f"{sys.argv[1]}: EXTBlock added to {add_extblock(sys.argv[1])} rppd cells")

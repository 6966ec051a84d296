"""Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote, in place."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in resistors:
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"add_extblock: {cell.name} in {path} has no pSD to cover")
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: add_extblock.py LAYOUT.gds")
    print(f"add_extblock: {add_extblock(sys.argv[1])} rppd cells covered")

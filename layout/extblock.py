#!/usr/bin/env python3
# EXTBlock over rppd bodies
# Magic writes rppd without the EXTBlock layer (111/0) that the kit's rules and LVS expect, so
# each rppd cell of the GDS gets it over its poly body and heads.
import sys

import klayout.db as db

if len(sys.argv) != 2:
    raise SystemExit("usage: extblock.py GDS")
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = db.Region(cell.shapes(poly)).merged().bbox()
        cell.shapes(extblock).insert(body.enlarged(200, 180))
        count += 1
layout.write(sys.argv[1])
print(f"extblock: {count} rppd cells in {sys.argv[1]}")

import sys

import klayout.db as db

EXTBLOCK_GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(EXTBLOCK_GROW_UM / layout.dbu))

# Magic writes rppd without EXTBlock (111/0), and the kit's LVS needs it over the poly body and heads.
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = cell.bbox_per_layer(poly)
    if body.empty():
        sys.exit(f"{path}: {cell.name} holds no poly")
    cell.shapes(extblock).insert(body.enlarged(grow, grow))

layout.write(path)

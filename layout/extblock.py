import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        body = cell.bbox_per_layer(psd)
        if body.empty():
            sys.exit(f"{cell.name}: no pSD to cover")
        cell.shapes(extblock).insert(body)
layout.write(sys.argv[2])

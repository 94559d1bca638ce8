import sys

import klayout.db as db

# Magic writes rhigh without nSD and EXTBlock. Both cover the resistor as its pSD does.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        region = db.Region(cell.shapes(psd))
        for layer, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(layer, datatype)).insert(region)
layout.write(path)

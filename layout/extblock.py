# Resistor EXTBlock for Magic GDS
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.2

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN_UM / layout.dbu))

# Cover each rppd body and its heads
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(poly))
    if region.is_empty():
        continue
    cell.shapes(extblock).insert(region.bbox().enlarged(margin, margin))
    count += 1

if count == 0:
    sys.exit(f"no rppd cell found in {source}")
layout.write(target)
print(f"EXTBlock added to {count} resistor cells")

# Resistor EXTBlock for Magic GDS
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
MARGIN_UM = 0.2
NSD_MARGIN_UM = 0.18

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
nsd = layout.layer(*NSD)
margin = int(round(MARGIN_UM / layout.dbu))
nsd_margin = int(round(NSD_MARGIN_UM / layout.dbu))

# Cover each resistor body and its heads
# rhigh also needs nSD over the same area, as the kit's own PCell draws it.
counts = {"rppd": 0, "rhigh": 0}
for cell in layout.each_cell():
    kind = next((name for name in counts if cell.name.startswith(name)), None)
    if kind is None:
        continue
    region = db.Region(cell.shapes(polyres)) + db.Region(cell.shapes(poly))
    if region.is_empty():
        continue
    cell.shapes(extblock).insert(region.bbox().enlarged(margin, margin))
    if kind == "rhigh":
        cell.shapes(nsd).insert(region.bbox().enlarged(nsd_margin, nsd_margin))
    counts[kind] += 1

# Stop on a resistor body in a cell of no known kind, since it would go unmended
for cell in layout.each_cell():
    if not cell.shapes(polyres).is_empty() and not any(cell.name.startswith(name) for name in counts):
        sys.exit(f"resistor body in cell {cell.name} of {source}, which is neither rppd nor rhigh")

if counts["rppd"] == 0:
    sys.exit(f"no rppd cell found in {source}")
layout.write(target)
for kind, count in counts.items():
    if count:
        print(f"EXTBlock added to {count} {kind} cells" + (", with nSD" if kind == "rhigh" else ""))

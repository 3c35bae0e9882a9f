# Magic writes rhigh and rppd with the body on PolyRes alone, so the kit's LVS
# deck finds no resistor. EXTBlock goes over both kinds and nSD over rhigh,
# 0.18 um beyond the heads and the body, inside each resistor's own cell.
import sys

import klayout.db as db

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
step = round(0.18 / layout.dbu)
gap = round(0.3 / layout.dbu)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    # neighbouring units share one cover, so no narrow gap is left between them
    cover = body.sized(step).sized(gap).sized(-gap).merged()
    cell.shapes(extblock).insert(cover)
    if kind == "rhigh":
        cell.shapes(nsd).insert(cover)

layout.write(target)

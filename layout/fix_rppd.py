# ============================================================================
# fix_rppd.py  add EXTBlock over every rppd body Magic wrote
# ============================================================================
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

# Magic's rppd cells are named rppd_<hash>. EXTBlock covers the body's pSD, as in the kit's cell.
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
if count == 0:
    sys.exit(f"fix_rppd: no rppd cell in {path}")
layout.write(path)
print(f"fix_rppd: EXTBlock added to {count} rppd cells")

# Writes one kit PCell (SG13_dev) to its own GDS, flattened, in a cell of its own name.
# usage: $PYTHON_EXE layout/pcells.py OUT.gds CELLNAME DEVICE key=value ...
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

out, name, device = sys.argv[1:4]
params = {}
for item in sys.argv[4:]:
    key, value = item.split("=", 1)
    params[key] = int(value) if value.isdigit() else value

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
device_cell = layout.create_cell(device, "SG13_dev", params)
if device_cell is None:
    sys.exit(f"pcells.py: SG13_dev has no PCell {device}")
top.insert(db.CellInstArray(device_cell.cell_index(), db.Trans()))
top.flatten(True)
layout.cleanup()
box = top.bbox()
if box.empty():
    sys.exit(f"pcells.py: {device} {params} drew nothing")
layout.write(out)
print(f"{name}: {device} {params} bbox {box.left*layout.dbu:.3f} {box.bottom*layout.dbu:.3f} {box.right*layout.dbu:.3f} {box.top*layout.dbu:.3f}")

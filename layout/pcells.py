# Writes one kit PCell (SG13_dev) to its own GDS, flattened, in a cell of its own name.
# usage: $PYTHON_EXE layout/pcells.py OUT.gds CELLNAME DEVICE key=value ...
import os
import shutil
import sys
import tempfile

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

# The kit library writes each preprocessed module to TMPDIR/NAME_pre.py on import and
# deletes it after, so two builds side by side (the faults check) break each other's
# import. Each run takes a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-")

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

shutil.rmtree(tempfile.tempdir, ignore_errors=True)
tempfile.tempdir = None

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

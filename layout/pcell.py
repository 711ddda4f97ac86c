# =============================================================================
# pcell.py  --  one IHP SG13G2 PCell written to its own GDS
# =============================================================================
# The kit's PCells load only in $PYTHON_EXE, KLayout's Python.

import atexit
import os
import shutil
import sys
import tempfile

# -----------------------------------------------------------------------------
# Kit paths
# -----------------------------------------------------------------------------
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

# Hazard: the kit's PCell library writes and removes fixed names in the temp folder, so layouts
# built at once (the planted faults) race on them; each process takes a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db    # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

# -----------------------------------------------------------------------------
# One device
# -----------------------------------------------------------------------------
name, out, cellname = sys.argv[1:4]
params = dict(arg.split("=", 1) for arg in sys.argv[4:])    # strings, as the kit's forms

layout = db.Layout()
layout.dbu = 0.001
device = layout.create_cell(name, "SG13_dev", params)
if device is None:
    sys.exit(f"pcell.py: the kit has no PCell {name}")
cell = layout.create_cell(cellname)
cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
cell.flatten(True)
if cell.bbox().empty():
    sys.exit(f"pcell.py: {name} {params} drew nothing")
cell.write(out)

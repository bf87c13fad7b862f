# $PYTHON_EXE layout/devices.py OUT.gds NAME=KIND:W:L ... (KIND rsil, rppd or cmim, sizes in um)
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
pcells = os.path.join(kit, "libs.tech/klayout/python")
sys.path[:0] = [pcells, os.path.join(pcells, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001

# the fixed npn13G2 passes the kit's drc deck, the pcell does not
fixed = db.Layout()
fixed.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(fixed.cell("npn13G2"))

for item in sys.argv[2:]:
    name, spec = item.split("=")
    kind, width, length = spec.split(":")
    params = {"w": f"{width}u", "l": f"{length}u"}
    variant = layout.create_cell(kind, "SG13_dev", params)
    if variant is None or variant.bbox().empty():
        sys.exit(f"devices.py: {kind} {params} drew nothing")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = name
    layout.delete_cell(variant.cell_index())

layout.write(sys.argv[1])

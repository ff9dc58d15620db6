# ---------------------------------------------------------------------------
# pcells.py  kit PCells for the tacrx_core layout, one a run
# ---------------------------------------------------------------------------
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# A name such as rppd_w4_l1p8 gives the PCell and its width and length in um.
name, out = sys.argv[1], sys.argv[2]
pcell, width, length = name.split("_")
params = {"w": width[1:].replace("p", ".") + "u", "l": length[1:].replace("p", ".") + "u"}
if pcell == "rppd":
    params["b"] = 0

layout = db.Layout()
cell = layout.create_cell(pcell, "SG13_dev", params)
cell.name = name
layout.write(out)

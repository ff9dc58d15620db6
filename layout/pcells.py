# ---------------------------------------------------------------------------
# pcells.py  kit PCells for the tacrx_core layout, one a run
# ---------------------------------------------------------------------------
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# name, PCell, parameters
DEVICES = {
    "rppd_w4_l1p8":  ("rppd", {"w": "4u", "l": "1.8u", "b": 0}),
    "rppd_w4_l6p4":  ("rppd", {"w": "4u", "l": "6.4u", "b": 0}),
    "rppd_w2_l9p5":  ("rppd", {"w": "2u", "l": "9.5u", "b": 0}),
    "rppd_w1_l7p4":  ("rppd", {"w": "1u", "l": "7.4u", "b": 0}),
    "cmim_w10_l10":  ("cmim", {"w": "10u", "l": "10u"}),
}

name, out = sys.argv[1], sys.argv[2]
pcell, params = DEVICES[name]
layout = db.Layout()
cell = layout.create_cell(pcell, "SG13_dev", params)
cell.name = name
layout.write(out)

#!/usr/bin/env python3
"""Development stand-in (only with `make CHAR_STANDIN=1 ...`), written under
build/ only: the kit's inv_1 subckt renamed to our inv_1 as "R+C extraction",
and LEF stubs with the cells' planned sizes. Never used for the real views.

usage: standin.py <outdir>
"""
import os
import re
import sys

LIB = "sky130_ufsar_rh"
SITES = {"inv_1": 3, "tap_1": 1, "fill_1": 1, "fill_2": 2}   # planned widths
KITCELL = {"inv_1": "sky130_fd_sc_hd__inv_1"}

out = sys.argv[1]
os.makedirs(out, exist_ok=True)
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
sp = open(os.path.join(kit, "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")).read()
for c, k in KITCELL.items():
    m = re.search(r"^\.subckt %s .*?^\.ends" % k, sp, re.S | re.M)
    with open(os.path.join(out, "%s__%s_rc.spice" % (LIB, c)), "w") as f:
        f.write("* STAND-IN (kit netlist renamed, build/ only)\n")
        f.write(m.group(0).replace(k, "%s__%s" % (LIB, c)) + "\n")
for c, n in SITES.items():
    with open(os.path.join(out, "%s__%s.lef" % (LIB, c)), "w") as f:
        f.write("MACRO %s__%s\n  SIZE %.3f BY 5.440 ;\nEND %s__%s\n" % (LIB, c, 0.46 * n, LIB, c))
open(os.path.join(out, "done"), "w").close()

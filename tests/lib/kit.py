"""Imported first by every Python test: the kit must be sky130A with the files the
library reads, otherwise the test says nokit and fails (as tests/lib/common.sh does)."""
import os
import sys

ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
KIT = os.path.join(ROOT, PDK)
if PDK != "sky130A" or not all(os.path.isfile(os.path.join(KIT, f)) for f in (
        "libs.tech/magic/sky130A.magicrc", "libs.tech/combined/sky130.lib.spice")):
    print("nokit: PDK=%s under PDK_ROOT=%s is missing or unknown" % (PDK, ROOT))
    sys.exit(1)

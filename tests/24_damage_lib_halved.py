#!/usr/bin/env python3
"""24 damage_lib_halved: halve one delay (cell_rise of the first logic cell,
middle table point) in a copy of a committed lib; the 22 comparison must fail
on exactly that figure."""
import glob
import os
import re
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import libgate  # noqa: E402  (tests/lib: the comparison of test 22)

run = sys.argv[1]
B = os.environ.get("B", "build")
libs = sorted(glob.glob("lib/sky130_ufsar_rh__tt_*.lib")) or sorted(glob.glob("lib/sky130_ufsar_rh__*.lib"))
if not libs:
    print("FAIL: no committed lib/sky130_ufsar_rh__*.lib")
    sys.exit(1)
ref = libs[0]
new = os.path.join(B, "views", os.path.basename(ref))
text = open(ref).read()
# 4th row (middle) of the first cell_rise table; halve its 4th value
m = re.search(r"cell_rise \(.*?values\(", text, re.S)
if not m:
    print("FAIL: no cell_rise table in %s" % ref)
    sys.exit(1)
start = m.end()
end = text.index(");", start)
rows = text[start:end].split("\\\n")
cells = rows[3].split(",")
num = re.search(r"-?\d+\.\d+", cells[3])
old = float(num.group(0))
cells[3] = cells[3].replace(num.group(0), "%.10f" % (old / 2))
rows[3] = ",".join(cells)
damaged = text[:start] + "\\\n".join(rows) + text[end:]
dpath = os.path.join(run, os.path.basename(ref))
open(dpath, "w").write(damaged)
print("damaged copy %s: cell_rise[3][3] %.10f -> %.10f" % (dpath, old, old / 2))
errs = libgate.compare_files(dpath, new)
for e in errs:
    print("  " + e)
if not errs:
    print("FAIL: comparison passed on the damaged copy")
    sys.exit(1)
if len(errs) == 1 and "cell_rise" in errs[0] and errs[0].split(":")[0].endswith("values[24]"):
    print("PASS: comparison fails on the halved delay only: %s" % errs[0].split(":")[0])
    sys.exit(0)
print("FAIL: comparison failed, but not (only) on the halved figure")
sys.exit(1)

#!/usr/bin/env python3
"""23 verilog_delays: every specify delay of build/views/sky130_ufsar_rh.v
equals the cell_rise/cell_fall of the tt Liberty at the table point named in
the file header (within 0.5 ps, the 1 ps print rounding), every logic arc of
the Liberty has its specify line, and the committed verilog/ equals build/views."""
import filecmp
import glob
import os
import re
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import libparse as lp  # noqa: E402

run = sys.argv[1]
B = os.environ.get("B", "build")
v = os.path.join(B, "views", "sky130_ufsar_rh.v")
libs = glob.glob(os.path.join(B, "views", "sky130_ufsar_rh__tt_*.lib"))
if not os.path.exists(v) or not libs:
    print("FAIL: %s or the tt Liberty missing (make views)" % v)
    sys.exit(1)
text = open(v).read()
m = re.search(r"index_1\[(\d+)\].*?index_2\[(\d+)\]", text)
if not m:
    print("FAIL: the Verilog header does not name the table point")
    sys.exit(1)
i, j = int(m.group(1)), int(m.group(2))
lib = lp.read(libs[0])
top = lib[0][3]
checked, bad = 0, 0
spec = {}
for mod in re.finditer(r"module (\S+) \((.*?)endmodule", text, re.S):
    for s in re.finditer(r"\((?:(?:posedge|negedge) )?(\w+) => \(?(\w+)(?: [-+]?: \w+\))?\) = \(([-\d.]+), ([-\d.]+)\)",
                         mod.group(2)):
        spec[(mod.group(1), s.group(1), s.group(2))] = (float(s.group(3)), float(s.group(4)))
for c in top:
    if c[0] != "group" or c[1] != "cell":
        continue
    for p in c[3]:
        if p[0] != "group" or p[1] != "pin":
            continue
        for t in p[3]:
            if t[0] == "group" and t[1] == "timing" and lp.find_group(t[3], "cell_rise") is not None:
                rel = lp.attr(t, "related_pin")
                key = (c[2][0], rel, p[2][0])
                _, _, vr = lp.table(lib, c[2][0], p[2][0], rel, "cell_rise")
                _, _, vf = lp.table(lib, c[2][0], p[2][0], rel, "cell_fall")
                if key not in spec:
                    print("  %s: no specify line" % (key,))
                    bad += 1
                    continue
                sr, sf = spec.pop(key)
                ok = abs(sr - vr[i][j]) <= 0.0005 and abs(sf - vf[i][j]) <= 0.0005
                print("  %s %s=>%s: specify (%.3f, %.3f), Liberty [%d][%d] (%.4f, %.4f) %s"
                      % (key[0], rel, key[2], sr, sf, i, j, vr[i][j], vf[i][j], "ok" if ok else "DIFFER"))
                checked += 1
                bad += not ok
for k in spec:
    print("  %s: specify line without a Liberty arc" % (k,))
    bad += 1
if bad or not checked:
    print("FAIL: %d specify delays differ from the Liberty (%d checked)" % (bad, checked))
    sys.exit(1)
committed = "verilog/sky130_ufsar_rh.v"
if not os.path.exists(committed) or not filecmp.cmp(committed, v, shallow=False):
    print("FAIL: committed %s differs from %s" % (committed, v))
    sys.exit(1)
print("PASS: %d specify arcs equal the Liberty point [%d][%d]; verilog/ equals build/views" % (checked, i, j))

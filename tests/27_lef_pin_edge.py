#!/usr/bin/env python3
"""27 lef_pin_edge: the LEF pin check (scripts/lef_check.py, gate of test 20) one grid
off its limit. Every pin RECT of inv_1 in the committed LEF (each lies exactly on its
layout shape) is moved by one manufacturing grid, 0.005 um, left, right, down and up,
one copy each: scripts/lef_check.py must fail every copy, naming that pin's RECT on its
layer, and no other pin.
The unmoved LEF must pass."""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)

run = sys.argv[1]
B = os.environ.get("B", "build")
PY = os.environ.get("PYTHON_EXE", sys.executable)
LEF = "lef/sky130_ufsar_rh.lef"
MACRO = "sky130_ufsar_rh__inv_1"
GRID = 0.005
if not os.path.isfile(os.path.join(B, "inv_1", MACRO + ".gds")):
    print("FAIL: missing %s/inv_1/%s.gds (make views)" % (B, MACRO))
    sys.exit(1)
lines = open(LEF).read().split("\n")

# every RECT of every PIN of inv_1: (line index, pin, layer)
rects = []
macro = pin = layer = None
for i, line in enumerate(lines):
    t = line.split()
    if t[:1] == ["MACRO"]:
        macro = t[1]
    elif t[:1] == ["END"] and t[1:2] == [macro]:
        macro = None
    elif macro == MACRO and t[:1] == ["PIN"]:
        pin = t[1]
    elif macro == MACRO and t[:1] == ["END"] and t[1:2] == [pin]:
        pin = None
    elif macro == MACRO and pin and t[:1] == ["LAYER"]:
        layer = t[1]
    elif macro == MACRO and pin and t[:1] == ["RECT"]:
        rects.append((i, pin, layer))
if not rects:
    print("FAIL: no pin RECT of %s in %s" % (MACRO, LEF))
    sys.exit(1)


def check(path):
    p = subprocess.run([PY, "scripts/lef_check.py", path, B], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


jobs = {"unmoved": (LEF, None)}
for i, pin, layer in rects:
    x0, y0, x1, y1 = (float(v) for v in lines[i].split()[1:5])
    for d, (dx, dy) in (("left", (-GRID, 0)), ("right", (GRID, 0)), ("down", (0, -GRID)), ("up", (0, GRID))):
        moved = list(lines)
        indent = re.match(r"\s*", lines[i]).group(0)
        moved[i] = "%sRECT %.3f %.3f %.3f %.3f ;" % (indent, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        name = "%s_%s_%d_%s" % (pin, layer, i, d)
        path = os.path.join(run, name + ".lef")
        open(path, "w").write("\n".join(moved))
        jobs[name] = (path, (pin, layer, d, lines[i].split()[1:5]))

with cf.ThreadPoolExecutor(max_workers=min(8, os.cpu_count() or 1)) as ex:
    res = dict(zip(jobs, ex.map(lambda k: check(jobs[k][0]), jobs)))

bad = 0
rc, out = res.pop("unmoved")
open(os.path.join(run, "unmoved.txt"), "w").write(out)
print("unmoved %s: lef_check %s" % (LEF, "passes" if rc == 0 else "FAILS (WRONG)"))
if rc != 0:
    print(out)
    bad += 1
for name, (rc, out) in res.items():
    pin, layer, d, r = jobs[name][1]
    open(os.path.join(run, name + ".txt"), "w").write(out)
    hit = [l for l in out.splitlines() if l.startswith("%s %s: %s RECT" % (MACRO, pin, layer))]
    # every fault named must be this pin's (a lone port also loses its label: a 2nd fault)
    faults = [l for l in out.splitlines() if re.match(r"^\S+ \S+: ", l)]
    ok = rc != 0 and len(hit) == 1 and all(l.startswith("%s %s: " % (MACRO, pin)) for l in faults)
    print("  %-5s %-5s RECT %s moved %-5s by 0.005: %s" % (
        pin, layer, " ".join(r), d, ("caught: " + hit[0]) if ok else "WRONG (rc %d)\n%s" % (rc, out)))
    bad += not ok
n = len(res)
if bad:
    print("FAIL: %d of %d LEF pin edge cases wrong" % (bad, n + 1))
    sys.exit(1)
print("PASS: lef_check catches every inv_1 pin RECT moved 0.005 um (%d moves of %d RECTs); unmoved LEF passes"
      % (n, len(rects)))

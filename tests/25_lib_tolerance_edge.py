#!/usr/bin/env python3
"""25 lib_tolerance_edge: the Liberty regeneration gate of test 22 (tests/lib/libgate.py:
1 %, times also 0.5 ps) just past and just inside its limits. One figure of a copy of the
committed tt Liberty file is moved, the copy is written and compared with the committed
file by the gate's own compare_files():
  inv_1 pin A capacitance (not a time: 1 % only)   +1.1 % -1.1 % fail, +0.9 % -0.9 % pass
  inv_1 cell_rise values[3][3] (time, > 50 ps)      +1.1 % -1.1 % fail, +0.9 % -0.9 % pass
  inv_1 cell_fall values[0][0] (time, < 40 ps)      +0.6 ps -0.6 ps fail, +0.4 ps -0.4 ps pass
A failing copy must fail on exactly the moved figure."""
import glob
import os
import re
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import libgate  # noqa: E402  (tests/lib: the comparison of test 22)

run = sys.argv[1]
libs = sorted(glob.glob("lib/sky130_ufsar_rh__tt_*.lib"))
if not libs:
    print("FAIL: no committed lib/sky130_ufsar_rh__tt_*.lib")
    sys.exit(1)
ref = libs[0]
text = open(ref).read()
CELL = 'cell ("sky130_ufsar_rh__inv_1")'
c0 = text.find(CELL)
if c0 < 0:
    print("FAIL: no %s in %s" % (CELL, ref))
    sys.exit(1)


def locate_attr(pin, name):
    """-> (start, end) of the number of attribute name in pin's group of inv_1."""
    m = re.compile(r'pin \("%s"\) \{.*?\n\s*%s : (-?\d+\.\d+);' % (pin, name), re.S).search(text, c0)
    if not m:
        raise SystemExit("FAIL: no %s of pin %s in %s" % (name, pin, ref))
    return m.span(1)


def locate_table(tname, row, col):
    """-> (start, end) of values[row][col] of the first tname table of inv_1."""
    m = re.compile(r"\b%s \(.*?values\(" % tname, re.S).search(text, c0)
    if not m:
        raise SystemExit("FAIL: no %s table in %s" % (tname, ref))
    end = text.index(");", m.end())
    rows = text[m.end():end].split("\\\n")
    pos = m.end() + sum(len(r) + 2 for r in rows[:row])
    nums = list(re.finditer(r"-?\d+\.\d+", rows[row]))
    return pos + nums[col].start(), pos + nums[col].end()


# (label, span, regex of the figure path the gate must name, is_time, move(v) -> v', expect fail)
cap = locate_attr("A", "capacitance")
big = locate_table("cell_rise", 3, 3)
small = locate_table("cell_fall", 0, 0)
N = 7   # index_2 points per row: values[r][c] is flattened figure r*N+c
cases = []
for pct, bad in ((1.1, True), (-1.1, True), (0.9, False), (-0.9, False)):
    cases.append(("pin A capacitance %+.1f %%" % pct, cap, r"/pin\(A\)/capacitance$", False,
                  lambda v, p=pct: v * (1 + p / 100), bad))
    cases.append(("cell_rise[3][3] %+.1f %%" % pct, big, r"/cell_rise\([^)]*\)/values\[%d\]$" % (3 * N + 3), True,
                  lambda v, p=pct: v * (1 + p / 100), bad))
for ps, bad in ((0.6, True), (-0.6, True), (0.4, False), (-0.4, False)):
    cases.append(("cell_fall[0][0] %+.1f ps" % ps, small, r"/cell_fall\([^)]*\)/values\[0\]$", True,
                  lambda v, p=ps: v + p / 1000, bad))

# the cases must sit where the limit they probe decides
v_big = float(text[big[0]:big[1]])
v_small = float(text[small[0]:small[1]])
if 0.011 * v_big * (1 - 0.011) <= libgate.ABS_NS:
    print("FAIL: cell_rise[3][3] = %.4f ns is too small: 1.1 %% of it is within %.1f ps" % (v_big, libgate.ABS_NS * 1e3))
    sys.exit(1)
if 0.0004 <= libgate.REL * (abs(v_small) + 0.0004):
    print("FAIL: cell_fall[0][0] = %.4f ns is too large: 0.4 ps is within 1 %% of it" % v_small)
    sys.exit(1)
print("figures: pin A capacitance %s, cell_rise[3][3] %.4f ns, cell_fall[0][0] %.4f ns (gate: %.1f %%, %.1f ps)"
      % (text[cap[0]:cap[1]], v_big, v_small, libgate.REL * 100, libgate.ABS_NS * 1e3))

bad = 0
for i, (label, (s, e), tail, is_time, move, want_fail) in enumerate(cases):
    old = float(text[s:e])
    new = move(old)
    damaged = text[:s] + "%.10f" % new + text[e:]
    path = os.path.join(run, "case%02d_%s" % (i, os.path.basename(ref)))
    open(path, "w").write(damaged)
    errs = libgate.compare_files(ref, path)
    if want_fail:
        ok = (len(errs) == 1 and re.search(tail, errs[0].split(":")[0]) is not None
              and "/cell(%s)/" % CELL.split('"')[1] in errs[0])
        how = "fails" if errs else "passes"
    else:
        ok = not errs
        how = "passes" if not errs else "fails"
    print("  %-28s %.10f -> %.10f: gate %s (want %s)%s%s" % (
        label, old, new, how, "fail" if want_fail else "pass", "" if ok else "  WRONG",
        ("\n      " + "\n      ".join(errs)) if errs else ""))
    bad += not ok
n = len(cases)
if bad:
    print("FAIL: %d of %d edge cases of the Liberty gate wrong" % (bad, n))
    sys.exit(1)
print("PASS: Liberty gate at its edge: %d of %d cases right (1.1 %% and 0.6 ps fail, 0.9 %% and 0.4 ps pass)" % (n, n))

#!/usr/bin/env python3
"""22 lib_regen: the committed Liberty files lib/*.lib equal the regenerated
build/views ones: same structure (groups, attributes, strings), every number
within 1 % (times in ns also pass within 0.5 ps): tests/lib/libgate.py."""
import glob
import os
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import libparse as lp  # noqa: E402
import libgate  # noqa: E402  (tests/lib: the comparison shared with tests 24 and 25)

run = sys.argv[1]
B = os.environ.get("B", "build")
libs = sorted(glob.glob("lib/sky130_ufsar_rh__*.lib"))
if not libs:
    print("FAIL: no committed lib/sky130_ufsar_rh__*.lib")
    sys.exit(1)
bad = 0
for ref in libs:
    new = os.path.join(B, "views", os.path.basename(ref))
    if not os.path.exists(new):
        print("FAIL: %s missing (make views)" % new)
        sys.exit(1)
    errs = libgate.compare_files(ref, new)
    with open(os.path.join(run, os.path.basename(ref) + ".diff"), "w") as f:
        f.write("\n".join(errs) + "\n")
    n = len(lp.flatten(lp.read(ref)))
    print("%s: %d figures, %d differ" % (os.path.basename(ref), n, len(errs)))
    for e in errs[:10]:
        print("  " + e)
    bad += len(errs)
if bad:
    print("FAIL: %d figures differ between lib/ and %s/views" % (bad, B))
    sys.exit(1)
print("PASS: %d committed Liberty files match the regenerated ones" % len(libs))

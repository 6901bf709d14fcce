#!/usr/bin/env python3
"""26 tablepoint_edge: the rule of the table-point re-simulation gate (test 31,
tests/lib/tablepoint.py: 5 % or 2 ps) on synthetic values just past and just inside it,
no simulation:
  Liberty 0.200 ns (5 % = 10 ps decides):  sim +5.1 % -5.1 % fail, +4.9 % -4.9 % pass
  Liberty 0.020 ns (2 ps decides):         sim +2.1 ps -2.1 ps fail, +1.9 ps -1.9 ps pass"""
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import tablepoint as tp  # noqa: E402

cases = []
ref = 0.200
if not tp.REL * ref * 0.949 > tp.ABS_NS:
    print("FAIL: 0.200 ns is not where 5 % decides")
    sys.exit(1)
for pct, want in ((5.1, False), (-5.1, False), (4.9, True), (-4.9, True)):
    cases.append(("%.3f ns %+.1f %%" % (ref, pct), ref * (1 + pct / 100), ref, want))
ref = 0.020
if not tp.REL * (ref + 0.0021) < 0.0019:
    print("FAIL: 0.020 ns is not where 2 ps decides")
    sys.exit(1)
for ps, want in ((2.1, False), (-2.1, False), (1.9, True), (-1.9, True)):
    cases.append(("%.3f ns %+.1f ps" % (ref, ps), ref + ps / 1000, ref, want))
bad = 0
for label, sim, ref, want in cases:
    got = tp.within(sim, ref)
    print("  %-20s sim %.5f lib %.5f: gate %s (want %s)%s" % (
        label, sim, ref, "passes" if got else "fails", "pass" if want else "fail", "" if got == want else "  WRONG"))
    bad += got != want
if bad:
    print("FAIL: %d of %d edge cases of the table-point rule wrong" % (bad, len(cases)))
    sys.exit(1)
print("PASS: table-point rule at its edge: %d of %d cases right (5.1 %% and 2.1 ps fail, 4.9 %% and 1.9 ps pass)"
      % (len(cases), len(cases)))

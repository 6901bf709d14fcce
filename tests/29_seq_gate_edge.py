#!/usr/bin/env python3
"""29 seq_gate_edge: the pass/fail criterion and the search of the flip-flop
characterisation (char/charseq.py judge() and bisect(); char/README.md "Flip-flops") at
their limits, on synthetic cases, no simulation:
  judge     CLK->Q at 1.099 x / 1.101 x the settled delay passes / fails (for settled
            delays of 50 ps, 0.5 ns, 3 ns); a crossing back, or no crossing at all,
            fails at any delay; a missing settled delay fails
  bisect    on a step function with its limit at x0 (passes from x0 on): the result is
            >= x0 and within the resolution of it; a limit just inside / just past the
            bracket's ends gives the end; the step count never exceeds MAX_STEPS, and a
            bracket too wide for MAX_STEPS stops there (count limit, not time), with its
            result still on the passing side
"""
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import charseq as cs  # noqa: E402

bad = []
n = 0
for ref in (0.05e-9, 0.5e-9, 3e-9):
    lim = (1 + cs.PUSHOUT) * ref
    for f, back, want in ((1.001, False, False), (0.999, False, True), (0.5, True, False),
                          (1.0, True, False)):
        n += 1
        got = cs.judge(f * lim, ref, back)
        if got != want:
            bad.append("judge delay %.4g x limit, back %s, ref %g: %s" % (f, back, ref, got))
    for d, r in ((None, ref), (ref, None)):
        n += 1
        if cs.judge(d, r, False):
            bad.append("judge delay %r ref %r passed" % (d, r))
print("judge: push-out limit %.0f %%: %d cases" % (100 * cs.PUSHOUT, n))

RES = cs.RESOLUTION
for lo, hi, x0 in ((-1e-9, 2e-9, 0.1873e-9), (-1e-9, 2e-9, -0.9995e-9), (-1e-9, 2e-9, 1.9995e-9),
                   (0.2e-9, 2.5e-9, 0.2e-9 + 0.4 * RES), (-3e-9, 6e-9, 1.234567e-9)):
    calls = []

    def passes(x, x0=x0):
        calls.append(x)
        return x >= x0
    val, lo_f, steps = cs.bisect(passes, lo, hi)
    n += 1
    ok = x0 <= val <= x0 + RES and lo_f < x0 and steps <= cs.MAX_STEPS and steps == len(calls)
    if not ok:
        bad.append("bisect limit %.6g in [%g, %g]: result %.6g (last fail %.6g), %d steps"
                   % (x0, lo, hi, val, lo_f, steps))
    # just past the resolution: a limit 1.01 x RES above the result's bracket would be missed
    if val - x0 > RES * 1.0000001:
        bad.append("bisect result %.6g more than the resolution above the limit %.6g" % (val, x0))
# count limit: a bracket of 2^20 x the resolution stops after MAX_STEPS
calls = []
val, lo_f, steps = cs.bisect(lambda x: calls.append(x) or x >= 0.3e-9, -2 ** 19 * RES, 2 ** 19 * RES)
n += 1
if steps != cs.MAX_STEPS or len(calls) != cs.MAX_STEPS or not (val >= 0.3e-9 > lo_f):
    bad.append("count limit: %d steps (%d trials), result %.6g, last fail %.6g" % (steps, len(calls), val, lo_f))
print("bisect: resolution %.3g ps, at most %d steps: %d cases" % (RES * 1e12, cs.MAX_STEPS, n))
if bad:
    print("\n".join("  WRONG: " + b for b in bad))
    print("FAIL: %d of %d edge cases wrong" % (len(bad), n))
    sys.exit(1)
print("PASS: criterion and search at their limits: %d cases right (1.101 x fails, 1.099 x passes; "
      "bisection within %.0f ps on the passing side, at most %d steps)" % (n, RES * 1e12, cs.MAX_STEPS))

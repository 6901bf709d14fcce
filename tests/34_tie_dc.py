#!/usr/bin/env python3
"""34 tie_dc: every tie cell in the Makefile's CELLS (tiehi_N: pin HI, tielo_N: pin LO),
R+C extraction ($B/<cell>/sky130_ufsar_rh__<cell>_rc.spice), at tt and ss: the
output is within 1 mV of its rail under a 10 uA load (drawn from HI, pushed into LO;
tests/lib/tiebench.py). The drop is also reported at 1 uA and 0.1 uA. One deck per
cell and corner (one instance per load), in parallel. Fails if a drop at 10 uA
exceeds 1 mV (unless tests/unmet.tsv has the row "tie DC drop at 10 uA", which CI
prints; a row whose figure is met fails too, so it cannot go stale), if a drop at
0.1 uA (far above a tie's real load, the leakage of the gates it holds) exceeds 1 mV,
if a simulation fails, or if the library has no tie cell yet."""
import concurrent.futures as cf
import os
import re
import subprocess
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import celldesc as cd  # noqa: E402
import simbench as sb  # noqa: E402
import tiebench as tb  # noqa: E402

run = os.path.abspath(sys.argv[1])
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]
LIMIT, IGATE = 1e-3, 10e-6            # the statement: drop <= 1 mV at 10 uA
LOADS = [10e-6, 1e-6, 0.1e-6]          # reported; the first is the gate
ROW = "tie DC drop at 10 uA"
unmet = any(l.split("\t")[0] == ROW for l in open("tests/unmet.tsv"))


def within(drop, limit=LIMIT):
    """the gate's compare: the output is within `limit` of its rail"""
    return drop <= limit


# the compare on synthetic values just past the limit, both ways
for d, want in ((1.05e-3, False), (0.95e-3, True), (1.0e-3, True)):
    if within(d) != want:
        print("FAIL: compare self-check: within(%g) gave %s" % (d, within(d)))
        sys.exit(1)
print("compare self-check: 1.05 mV fails, 0.95 mV passes")

r = subprocess.run(["make", "-s", "--no-print-directory", "print-CELLS"], stdout=subprocess.PIPE,
                   stderr=subprocess.STDOUT, text=True)
if r.returncode != 0:
    print("FAIL: make print-CELLS: " + r.stdout)
    sys.exit(1)
ties = [(c, "tie" + m.group(1)) for c in r.stdout.split() for m in [re.fullmatch(r"tie(hi|lo)_\d+", c)] if m]
if not ties:
    print("FAIL: no tie cell (tiehi_N / tielo_N) in the library's CELLS yet: %s" % r.stdout.strip())
    sys.exit(1)


def deck(job):
    cell, kind, corner = job
    net = sb.netlist(cell)
    sub = "%s__%s" % (cd.LIB, cell)
    pin = tb.KIND_PIN[kind]
    if not os.path.isfile(net):
        return job, "no R+C extraction %s (make views builds it)" % net
    ports = cd.subckt_ports(net, sub)
    if pin not in ports:
        return job, "%s: no pin %s among the ports %s" % (net, pin, ports)
    L, vdd = sb.header(corner, [net])
    tags = ["i%d" % k for k in range(len(LOADS))]
    for t, i in zip(tags, LOADS):
        L += tb.instance_lines(t, kind, sub, ports, pin, i)
    L += tb.measure_lines(tags, kind)
    folder = os.path.join(run, cell, corner)
    res = sb.run(folder, "tie", L)
    if len(res) != 2 * len(tags) or any(v is None for v in res.values()):
        return job, "simulation failed (%s/tie.out)" % folder
    return job, [(res["v_" + t], res["d_" + t]) for t in tags]


jobs = [(c, k, corner) for c, k in ties for corner in CORNERS]
bad, short = [], []
lines = ["%-10s %-4s %-13s %12s %12s %12s %12s  %s" % ("cell", "pin", "corner", "V @10uA",
         "drop@10uA mV", "drop@1uA mV", "@0.1uA mV", "<= 1 mV @10uA")]
with cf.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as ex:
    for (cell, kind, corner), v in ex.map(deck, jobs):
        if isinstance(v, str):
            bad.append("%s %s: %s" % (cell, corner, v))
            continue
        ok = within(v[0][1])
        if not ok:
            short.append("%s %s: %s drops %.3f mV from its rail at 10 uA (limit 1 mV)"
                         % (cell, corner, tb.KIND_PIN[kind], v[0][1] * 1e3))
        if not within(v[2][1]):
            bad.append("%s %s: %s drops %.3f mV from its rail at 0.1 uA (limit 1 mV)"
                       % (cell, corner, tb.KIND_PIN[kind], v[2][1] * 1e3))
        lines.append("%-10s %-4s %-13s %12.6f %12.4f %12.4f %12.5f  %s" % (
            cell, tb.KIND_PIN[kind], corner, v[0][0], v[0][1] * 1e3, v[1][1] * 1e3, v[2][1] * 1e3,
            "yes" if ok else "NO"))
open(os.path.join(run, "tie_dc.txt"), "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
if short and not unmet:
    bad += short
elif short:
    print("\n".join("unmet (tests/unmet.tsv, '%s'): %s" % (ROW, x) for x in short))
elif unmet:
    bad.append("every tie meets 1 mV at 10 uA: remove the row '%s' from tests/unmet.tsv" % ROW)
if bad:
    print("\n".join("FAIL: " + b for b in bad))
    sys.exit(1)
print("PASS: %d tie cells within 1 mV of their rail at 0.1 uA%s, tt and ss"
      % (len(ties), " (10 uA: unmet, see tests/unmet.tsv)" if short else " and at 10 uA"))

#!/usr/bin/env python3
"""32 compare_kit: one bench on sky130_fd_sc_hd__inv_1 (kit netlist copied at
run time into the run folder) and on our inv_1 (R+C extraction): area (LEF
SIZE), delay and energy per transition at tt and ss, input ramp 0.05 ns
(20-80 %), load 0.01 pF (about four inv_1 inputs, FO4-like). Energy per
transition = VPWR energy over one rise + one fall of the output / 2 (load
switching included). Writes compare.txt; fails only if a simulation fails."""
import os
import re
import sys
import time

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import celldesc as cd  # noqa: E402
import simbench as sb  # noqa: E402

run = sys.argv[1]
B = sb.B
SLEW, LOAD = 0.05, 0.01
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]
KITLIB = os.path.join(sb.KIT, "libs.ref/sky130_fd_sc_hd")
kitname = "sky130_fd_sc_hd__inv_1"
src = open(os.path.join(KITLIB, "spice/sky130_fd_sc_hd.spice")).read()
m = re.search(r"^\.subckt %s .*?^\.ends" % kitname, src, re.S | re.M)
if not m:
    print("FAIL: %s not in the kit spice" % kitname)
    sys.exit(1)
kitnet = os.path.join(run, kitname + ".spice")
open(kitnet, "w").write(m.group(0) + "\n")
ours = "%s__inv_1" % cd.LIB
ourlef = os.path.join(B, "views", cd.LIB + ".lef")
if os.environ.get("CHAR_STANDIN") == "1":
    ourlef = os.path.join(B, "char", "standin", ours + ".lef")
w, h = cd.lef_size(os.path.join(KITLIB, "lef/sky130_fd_sc_hd.lef"), kitname)
w2, h2 = cd.lef_size(ourlef, ours)
rows = {"area um2": (w * h, w2 * h2)}


def bench(corner, folder):
    """both inverters in one deck, each with its own supply and load"""
    L, vdd = sb.header(corner, [kitnet, sb.netlist("inv_1")])
    ramp = SLEW / 0.6
    ta, tb, tend = 0.5, 3.0, 6.0
    L.append("VA in 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" % (ta, ta + ramp, vdd, tb, vdd, tb + ramp))
    for x, cell, net in (("k", kitname, kitnet), ("o", ours, sb.netlist("inv_1"))):
        L.append("VP%s vpwr_%s 0 %g" % (x, x, vdd))
        L.append("CL%s out_%s 0 %gp" % (x, x, LOAD))
        L.append(sb.instance("X%s" % x, cell, cd.subckt_ports(net, cell),
                             {"A": "in", "Y": "out_" + x, "VPWR": "vpwr_" + x}))
    L += [".control", "set num_threads=1", "tran 1p %gn" % tend]
    for x in "ko":
        L += ["meas tran tphl_%s trig v(in) val=%g rise=1 targ v(out_%s) val=%g fall=1" % (x, vdd / 2, x, vdd / 2),
              "meas tran tplh_%s trig v(in) val=%g fall=1 targ v(out_%s) val=%g rise=1" % (x, vdd / 2, x, vdd / 2),
              "meas tran q_%s integ i(VP%s) from=%gn to=%gn" % (x, x, ta - 0.1, tend)]
        L += ['echo "RES %s_%s $&%s_%s"' % (n, x, n, x) for n in ("tphl", "tplh", "q")]
    L += ["quit", ".endc"]
    r = sb.run(folder, "bench", L)
    if any(v is None for v in r.values()) or len(r) != 6:
        print("FAIL: simulation at %s failed (%s)" % (corner, folder))
        sys.exit(1)
    return [(r["tplh_" + x] * 1e12, r["tphl_" + x] * 1e12, -r["q_" + x] * vdd * 1e15 / 2) for x in "ko"]


for corner in CORNERS:
    t0 = time.time()
    k, o = bench(corner, os.path.join(run, corner))
    c = corner.split("_")[0]
    rows["%s tplh ps" % c] = (k[0], o[0])
    rows["%s tphl ps" % c] = (k[1], o[1])
    rows["%s energy/transition fJ" % c] = (k[2], o[2])
    print("%s: %.1f s" % (corner, time.time() - t0))
lines = ["inv_1 vs kit (input ramp %.3f ns 20-80 %%, load %.3f pF)" % (SLEW, LOAD),
         "%-26s %12s %12s %8s" % ("figure", "kit inv_1", "ours inv_1", "ratio")]
for n, (a, b) in rows.items():
    lines.append("%-26s %12.3f %12.3f %8.3f" % (n, a, b, b / a))
open(os.path.join(run, "compare.txt"), "w").write("\n".join(lines) + "\n")
print("\n".join(lines))
print("PASS: comparison written to %s/compare.txt" % run)

#!/usr/bin/env python3
"""31 sim_tablepoint: re-simulate one inner Liberty table point, index_1[2]
(input transition) x index_2[4] (load), with a separate bench (PWL ramps, own
measurements) on the R+C extraction, at every corner of build/views; delays
and transitions must be within 5 % or 2 ps of the Liberty values
(tests/lib/tablepoint.py)."""
import glob
import os
import sys
import time

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import celldesc as cd  # noqa: E402
import libparse as lp  # noqa: E402
import simbench as sb  # noqa: E402
import tablepoint  # noqa: E402  (tests/lib: the rule, shared with test 26)

run = sys.argv[1]
B = sb.B
I, J = 2, 4
libs = sorted(glob.glob(os.path.join(B, "views", cd.LIB + "__*.lib")))
if not libs:
    print("FAIL: no Liberty in %s/views (make views)" % B)
    sys.exit(1)
bad = checked = 0
for libf in libs:
    corner = os.path.basename(libf)[len(cd.LIB) + 2:-4]
    lib = lp.read(libf)
    for c, d in sorted(cd.read_cells().items()):
        if d["class"] != "comb":
            continue
        name = "%s__%s" % (cd.LIB, c)
        net = sb.netlist(c)
        ports = cd.subckt_ports(net, name)
        for arc in cd.arcs(d):
            t0 = time.time()
            p, o = arc["pin"], arc["out"]
            i1, i2, _ = lp.table(lib, name, o, p, "cell_rise")
            slew, load = i1[I], i2[J]
            ramp = slew / 0.6            # 20-80 % time -> 0-100 % ramp (ns)
            hold = 3.0 + 60 * load       # ns, ample settling for this load
            L, vdd = sb.header(corner, [net])
            ta, tb = 0.5, 0.5 + ramp + hold
            L.append("V%s in_%s 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)"
                     % (p, p, ta, ta + ramp, vdd, tb, vdd, tb + ramp))
            for q, v in arc["side"].items():
                L.append("V%s in_%s 0 %g" % (q, q, v * vdd))
            L += ["C%s out_%s 0 %gp" % (x, x, load if x == o else 0.005) for x in d["out"]]
            nets = {x: "in_" + x for x in d["in"]}
            nets.update({x: "out_" + x for x in d["out"]})
            L.append(sb.instance("XDUT", name, ports, nets))
            f0 = cd.evaluate(d["func"][o], dict(arc["side"], **{p: 0}))
            e1 = "rise" if f0 == 0 else "fall"     # output edge for input rise
            e2 = "fall" if e1 == "rise" else "rise"
            L += [".control", "set num_threads=1", "tran 1p %gn" % (tb + ramp + hold)]
            for key, ie, oe in (("a", "rise", e1), ("b", "fall", e2)):
                L.append("meas tran d%s trig v(in_%s) val=%g %s=1 targ v(out_%s) val=%g %s=1"
                         % (key, p, vdd / 2, ie, o, vdd / 2, oe))
                lo, hi = (0.2 * vdd, 0.8 * vdd) if oe == "rise" else (0.8 * vdd, 0.2 * vdd)
                L.append("meas tran s%s trig v(out_%s) val=%g %s=1 targ v(out_%s) val=%g %s=1"
                         % (key, o, lo, oe, o, hi, oe))
                L.append('echo "RES d%s $&d%s"' % (key, key))
                L.append('echo "RES s%s $&s%s"' % (key, key))
            L += ["quit", ".endc"]
            res = sb.run(os.path.join(run, "%s_%s_%s_%s" % (c, p, o, corner)), "point", L)
            for key, oe in (("a", e1), ("b", e2)):
                for kind, tname in (("d", "cell_" + oe), ("s", oe + "_transition")):
                    ref = lp.table(lib, name, o, p, tname)[2][I][J]
                    x = res.get(kind + key)
                    if x is None:
                        print("FAIL: %s %s %s: measurement %s failed" % (c, corner, tname, kind + key))
                        sys.exit(1)
                    x *= 1e9
                    ok = tablepoint.within(x, ref)
                    checked += 1
                    bad += not ok
                    print("  %s %s %s->%s %s [%d][%d] (%.4f ns, %.4f pF): sim %.4f lib %.4f ns (%+.1f %%) %s"
                          % (c, corner, p, o, tname, I, J, slew, load, x, ref, 100 * (x - ref) / ref,
                             "ok" if ok else "DIFFER"))
            print("%s %s %s->%s: %.1f s" % (c, corner, p, o, time.time() - t0))
if bad or not checked:
    print("FAIL: %d of %d figures off by more than 5 %% and 2 ps" % (bad, checked))
    sys.exit(1)
print("PASS: %d figures at table point [%d][%d] within 5 %% or 2 ps at %d corners" % (checked, I, J, len(libs)))

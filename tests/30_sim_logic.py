#!/usr/bin/env python3
"""30 sim_logic: for each logic cell, ngspice on its R+C extraction (every
corner of build/views) and iverilog on the Verilog model run the same fixed
input vectors (tests/cases/vectors_<inputs>.txt, shared by the cells with those inputs, one vector every 2 ns,
50 ps ramps, 5 fF per output); the outputs sampled 0.2 ns before the next
change must agree (spice: below 20 % / above 80 % of Vdd, else undefined)."""
import glob
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
sys.path.insert(0, "char")
import celldesc as cd  # noqa: E402
import simbench as sb  # noqa: E402

run = sys.argv[1]
B = sb.B
P, TR, LOAD = 2.0, 0.05, 5.0   # ns, ns, fF
corners = sorted(os.path.basename(p)[len(cd.LIB) + 2:-4]
                 for p in glob.glob(os.path.join(B, "views", cd.LIB + "__*.lib")))
vfile = os.path.join(B, "views", cd.LIB + ".v")
if not corners or not os.path.exists(vfile):
    print("FAIL: build/views incomplete (make views)")
    sys.exit(1)
bad = 0
for c, d in sorted(cd.read_cells().items()):
    if d["class"] != "comb":
        continue
    vf = "tests/cases/vectors_%s.txt" % "_".join(sorted(d["in"]))
    if not os.path.exists(vf):
        print("FAIL: no %s" % vf)
        sys.exit(1)
    rows = [l.split() for l in open(vf) if l.strip() and not l.startswith("#")]
    pins, vecs = rows[0], [[int(x) for x in r] for r in rows[1:]]
    if sorted(pins) != sorted(d["in"]):
        print("FAIL: %s header %s is not the inputs %s" % (vf, pins, d["in"]))
        sys.exit(1)
    n = len(vecs)
    samples = [(k + 1) * P - 0.2 for k in range(n)]
    # --- iverilog
    tb = ["`timescale 1ns / 1ps", "module tb;"]
    tb += ["  reg %s;" % p for p in pins] + ["  wire %s;" % o for o in d["out"]]
    conn = ", ".join(".%s(%s)" % (x, x) for x in d["in"] + d["out"])
    tb += ["  %s__%s dut (%s);" % (cd.LIB, c, conn), "  initial begin"]
    for k, v in enumerate(vecs):
        tb.append("    #%g; %s" % (0 if k == 0 else P, " ".join("%s = %d;" % (p, b) for p, b in zip(pins, v))))
    tb += ["  end", "  initial begin"]
    prev = 0.0
    for k, t in enumerate(samples):
        tb.append('    #%g $display("V %d %s", %s);' % (t - prev, k, " ".join("%b" for _ in d["out"]), ", ".join(d["out"])))
        prev = t
    tb += ["  end", "endmodule", ""]
    wd = os.path.join(run, c)
    os.makedirs(wd, exist_ok=True)
    open(os.path.join(wd, "tb.v"), "w").write("\n".join(tb))
    t0 = time.time()
    r = subprocess.run("iverilog -gspecify -o tb.vvp tb.v %s && vvp -n tb.vvp" % os.path.abspath(vfile),
                       shell=True, cwd=wd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ver = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if w[:1] == ["V"]:
            ver[int(w[1])] = w[2:]
    if len(ver) != n:
        print(r.stdout)
        print("FAIL: iverilog run of %s failed" % c)
        sys.exit(1)
    print("%s iverilog: %.1f s" % (c, time.time() - t0))
    # --- ngspice per corner
    net = sb.netlist(c)
    name = "%s__%s" % (cd.LIB, c)
    ports = cd.subckt_ports(net, name)
    for k_ in corners:
        t0 = time.time()
        L, vdd = sb.header(k_, [net])
        for i, p in enumerate(pins):
            pts = ["0 %g" % (vecs[0][i] * vdd)]
            for k in range(1, n):
                if vecs[k][i] != vecs[k - 1][i]:
                    pts += ["%gn %g" % (k * P, vecs[k - 1][i] * vdd), "%gn %g" % (k * P + TR, vecs[k][i] * vdd)]
            L.append("V%s in_%s 0 PWL(%s)" % (p, p, " ".join(pts)))
        L += ["C%s out_%s 0 %gf" % (o, o, LOAD) for o in d["out"]]
        nets = {p: "in_" + p for p in pins}
        nets.update({o: "out_" + o for o in d["out"]})
        L.append(sb.instance("XDUT", name, ports, nets))
        L += [".control", "set num_threads=1", "tran 5p %gn" % (n * P)]
        for k, t in enumerate(samples):
            for o in d["out"]:
                L.append("meas tran s_%s_%d find v(out_%s) at=%gn" % (o, k, o, t))
                L.append('echo "RES s_%s_%d $&s_%s_%d"' % (o, k, o, k))
        L += ["quit", ".endc"]
        res = sb.run(os.path.join(wd, k_), "logic", L)
        got = []
        for k in range(n):
            bits = []
            for o in d["out"]:
                x = res.get("s_%s_%d" % (o, k))
                bits.append("?" if x is None else ("0" if x < 0.2 * vdd else "1" if x > 0.8 * vdd else "x"))
            got.append(bits)
        for k in range(n):
            ok = got[k] == ver[k]
            bad += not ok
            print("  %s %s vector %d %s: spice %s verilog %s %s" % (c, k_, k, vecs[k], "".join(got[k]),
                                                                   "".join(ver[k]), "ok" if ok else "DIFFER"))
        print("%s %s ngspice: %.1f s" % (c, k_, time.time() - t0))
if bad:
    print("FAIL: %d sampled outputs differ between ngspice and iverilog" % bad)
    sys.exit(1)
print("PASS: ngspice (%s) and iverilog agree on every vector" % ", ".join(corners))

#!/usr/bin/env python3
"""35 bcdmr_logic: sky130_ufsar_rh__bcdmr_1 samples D on the rising CLK edge, in ngspice
on its R+C extraction (ffbench.netlist('rc'); BCDMR_STANDIN=1: the schematic stand-in)
at tt and ss, the same as the Verilog model (module sky130_ufsar_rh__bcdmr_1 (Q, CLK, D) in
build/views/sky130_ufsar_rh.v) in iverilog.

Stimulus (tests/cases/vectors_bcdmr.txt): one D value per rising edge, 72 random values
(fixed seed), CLK period 5 ns (0.1 ns 20-80 % slews, 50 % duty); D takes the value an
edge samples 0.4, 0.8, 1.5 or 3 ns before that edge (50 % to 50 %; all beyond setup;
each distance occurs at several D changes). Q (5 fF load) is sampled 0.1 ns before the
next rising edge, when D has already moved on to the next edge's value: a latch or a
flip-flop on the wrong edge shows. ngspice levels: below 20 % of Vdd is 0, above 80 %
is 1, in between undefined (never equal).
The comparison must refuse the model's sequence inverted and one cycle late (checked on
synthetic data before any simulation and on the simulated Q after), and the 20 %/80 %
levels are checked just inside and just past on both sides.
"""
import os
import subprocess
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import ffbench as fb  # noqa: E402

VEC = "tests/cases/vectors_bcdmr.txt"
P, SLEW, DRAMP, LOAD = 5e-9, 0.1e-9, 0.05e-9, 5e-15
LO, HI = 0.2, 0.8
SAMPLE = P - 0.1e-9         # after each edge
WARM = 2                    # clock periods before the first sampled edge
DEV_MODEL = """// DEVELOPMENT ONLY (tests/35_bcdmr_logic.py, BCDMR_STANDIN=1): stands for the
// lead's model until build/views/sky130_ufsar_rh.v has module sky130_ufsar_rh__bcdmr_1.
`timescale 1ns / 1ps
module sky130_ufsar_rh__bcdmr_1 (Q, CLK, D);
  output Q;
  input CLK, D;
  reg q;
  assign Q = q;
  always @(posedge CLK) q <= D;
endmodule
"""


def level(v, vdd):
    """'0' below LO*Vdd, '1' above HI*Vdd, else 'x'"""
    return "0" if v < LO * vdd else "1" if v > HI * vdd else "x"


def agree(got, want):
    """-> number of samples that differ ('x' never agrees)"""
    if len(got) != len(want):
        return max(len(got), len(want))
    return sum(1 for a, b in zip(got, want) if a != b or a not in "01")


def wrong_versions(want):
    """the expected sequence inverted, and one cycle late (the first one unknown)"""
    inv = ["1" if b == "0" else "0" for b in want]
    late = ["x"] + want[:-1]
    return [("inverted", inv), ("one cycle late", late)]


def self_check(want):
    bad = []
    vdd = 1.8
    for f, exp in ((LO - 0.001, "0"), (LO + 0.001, "x"), (HI - 0.001, "x"), (HI + 0.001, "1")):
        if level(f * vdd, vdd) != exp:
            bad.append("level %.3f Vdd gave %s" % (f, level(f * vdd, vdd)))
    if agree(want, want):
        bad.append("the expected sequence disagrees with itself")
    for what, w in wrong_versions(want):
        if agree(want, w) == 0:
            bad.append("comparison accepted the sequence %s" % what)
    if agree(want[:-1], want) == 0 or agree(["x"] + want[1:], want) == 0:
        bad.append("comparison accepted a short or undefined sequence")
    return bad


def read_vectors():
    rows = [l.split() for l in open(VEC) if l.strip() and not l.startswith("#")]
    if rows[0] != ["D", "dist_ns"]:
        raise SystemExit("%s: header must be 'D dist_ns'" % VEC)
    return [(int(r[0]), float(r[1]) * 1e-9) for r in rows[1:]]


def model_file(run):
    """the lead's Verilog model; in stand-in mode a development stand-in if it is not there yet"""
    vf = os.path.join(fb.sb.B, "views", fb.cd.LIB + ".v")
    if os.path.isfile(vf) and "module %s" % fb.SUB in open(vf).read():
        return vf, False
    if not fb.STANDIN:
        return None, False
    p = os.path.join(fb.sb.B, fb.CELL, "standin", "dev_model.v")
    os.makedirs(os.path.dirname(p), exist_ok=True)
    open(p, "w").write(DEV_MODEL)
    return p, True


def main():
    run = os.path.abspath(sys.argv[1])
    tm = fb.Timer()
    vecs = read_vectors()
    n = len(vecs)
    want_ideal = [str(d) for d, _ in vecs]
    changes = {}
    for k in range(1, n):
        if vecs[k][0] != vecs[k - 1][0]:
            changes[vecs[k][1]] = changes.get(vecs[k][1], 0) + 1
    if n < 64 or len(changes) < 4 or min(changes.values()) < 3:
        print("FAIL: %s: %d vectors, D changes per distance %s (need >= 64, 4 distances, >= 3 each)"
              % (VEC, n, changes))
        return 1
    bad = self_check(want_ideal)
    if not fb.self_check_ok(bad, "levels at %g/%g Vdd +-0.001 judged right; the sequence inverted "
                            "and one cycle late refused" % (LO, HI)):
        return 1
    print("%d vectors; D changes at %s" % (n, ", ".join("%g ns before the edge: %d" % (d * 1e9, c)
                                                      for d, c in sorted(changes.items()))))
    edges = [(WARM + k) * P for k in range(n)]
    samples = [e + SAMPLE for e in edges]
    tstop = samples[-1] + 0.1e-9
    # D waveform (a change is centred dist before its edge)
    dpts, dchanges = [(0.0, vecs[0][0])], []
    for k in range(1, n):
        if vecs[k][0] != vecs[k - 1][0]:
            tc = edges[k] - vecs[k][1]
            dchanges.append((tc, vecs[k][0]))
            dpts += [(tc - DRAMP / 2, vecs[k - 1][0]), (tc + DRAMP / 2, vecs[k][0])]

    # ---- Verilog
    vf, dev = model_file(run)
    if vf is None:
        print("FAIL: no module %s in %s (the lead adds it; BCDMR_STANDIN=1 runs against a development model)"
              % (fb.SUB, os.path.join(fb.sb.B, "views", fb.cd.LIB + ".v")))
        return 1
    if dev:
        print("WARNING: Verilog model not in build/views yet: testing against the DEVELOPMENT model %s" % vf)
    wd = os.path.join(run, "verilog")
    os.makedirs(wd, exist_ok=True)
    tb = ["`timescale 1ns / 1ps", "module tb;", "  reg CLK, D;", "  wire Q;",
          "  %s dut (.Q(Q), .CLK(CLK), .D(D));" % fb.SUB,
          "  initial begin CLK = 0; forever begin #%g CLK = 1; #%g CLK = 0; end end" % (P / 2 * 1e9, P / 2 * 1e9),
          "  initial begin", "    D = %d;" % vecs[0][0]]
    # CLK rises at P/2 + m P in this clock; shift: edges at (WARM + k) P -> offset
    off = P / 2
    t = 0.0
    for tc, v in dchanges:
        tc -= off                                     # the 50 % crossing, in this clock's time
        tb.append("    #%.4f D = %d;" % ((tc - t) * 1e9, v))
        t = tc
    tb += ["  end", "  initial begin"]
    t = 0.0
    for k, s in enumerate(samples):
        tb.append('    #%.4f $display("V %d %%b", Q);' % ((s - off - t) * 1e9, k))
        t = s - off
    tb += ["    $finish;", "  end", "endmodule", ""]
    open(os.path.join(wd, "tb.v"), "w").write("\n".join(tb))
    r = subprocess.run("iverilog -gspecify -o tb.vvp tb.v %s && vvp -n tb.vvp" % os.path.abspath(vf), shell=True,
                       cwd=wd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ver = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if w[:1] == ["V"] and len(w) == 3:
            ver[int(w[1])] = w[2]
    if len(ver) != n:
        print(r.stdout[-3000:])
        print("FAIL: iverilog run failed (%d of %d samples)" % (len(ver), n))
        return 1
    want = [ver[k] for k in range(n)]
    if want != want_ideal:
        print("note: the Verilog model differs from 'Q = D of the edge' at %s" %
              [k for k in range(n) if want[k] != want_ideal[k]])

    # ---- ngspice, both corners (one process each)
    net = fb.need_netlist("rc")
    if net is None:
        print("FAIL: no BCDMR netlist")
        return 1
    ports = fb.cd.subckt_ports(net, fb.SUB)

    def sim(corner):
        L, vdd = fb.sb.header(corner, [net])
        L.append(".option method=gear")
        L.append(fb.clock_source("VCLK", "clk", vdd, P, edges[0] - WARM * P + P, SLEW))
        L.append("VD d 0 PWL(%s)" % " ".join("%.6gn %g" % (tt * 1e9, v * vdd) for tt, v in dpts))
        L.append(fb.sb.instance("XDUT", fb.SUB, ports, {"D": "d", "CLK": "clk", "Q": "q"}))
        L.append("CL q 0 %g" % LOAD)
        s = fb.Session(os.path.join(run, corner), "logic", L)
        try:
            t, (q, c) = s.tran(tstop, ["v(q)", "v(clk)"], tstep=50e-12)
        finally:
            s.close()
        import bisect
        got = []
        for x in samples:
            j = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
            v = q[j - 1] + (q[j] - q[j - 1]) * (x - t[j - 1]) / (t[j] - t[j - 1])
            got.append(level(v, vdd))
        # the first rising edge crosses 50 % where edges[0] says (the clock is where the samples assume)
        k = next(i for i in range(1, len(t)) if c[i - 1] < vdd / 2 <= c[i])
        tx = t[k - 1] + (vdd / 2 - c[k - 1]) / (c[k] - c[k - 1]) * (t[k] - t[k - 1])
        return corner, got, tx

    res = fb.pmap(sim, fb.CORNERS)
    fails = []
    for corner, got, tx in res:
        if abs(tx - (edges[0] - (WARM - 1) * P)) > 5e-12:
            fails.append("%s: first CLK edge at %.4g ns, expected %.4g" % (corner, tx * 1e9, (edges[0] - (WARM - 1) * P) * 1e9))
        nbad = agree(got, want)
        print("%s: spice Q %s" % (corner, "".join(got)))
        print("%s: model Q %s  %s" % (corner, "".join(want), "agree" if nbad == 0 else "%d DIFFER at %s" % (
            nbad, [k for k in range(n) if got[k] != want[k]])))
        if nbad:
            fails.append("%s: %d of %d samples differ from the Verilog model" % (corner, nbad, n))
        for what, w in wrong_versions(want):
            if agree(got, w) == 0:
                fails.append("%s: the simulated Q also matches the model %s" % (corner, what))
    print(tm.report("test 35"))
    if fails:
        print("FAIL: " + "; ".join(fails))
        return 1
    print("PASS: ngspice (%s, %s) and the Verilog model%s agree on %d edges; inverted and one-cycle-late refused"
          % ("/".join(fb.CORNERS), fb.mode(), " (DEVELOPMENT model)" if dev else "", n))
    return 0


if __name__ == "__main__":
    sys.exit(main())

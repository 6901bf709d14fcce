#!/usr/bin/env python3
"""38 bcdmr_energy: sky130_ufsar_rh__bcdmr_1 against sky130_fd_sc_hd__dfxtp_1, both R+C
extracted by Magic with the same recipe (ours: ffbench.netlist('rc'), BCDMR_STANDIN=1:
the schematic stand-in; the kit cell: its layout copied out of the kit GDS into the run
folder and extracted by scripts/extract_kit.tcl, as tests/32_compare_kit.py does).

One bench for both, per corner (tt_025C_1v80, ss_n40C_1v60; one ngspice run each, both
cells in it, every instance on its own VPWR and VPB sources): CLK period 10 ns, 50 %
duty, 0.1 ns 20-80 % slews (CLK and D), Q load 5 fF; D activity 0, 0.1 and 0.5:
deterministic patterns over N_CYC measured cycles (after WARM cycles) with exactly
activity x N_CYC D toggles (D moves at the falling CLK edge; an even number of toggles,
so the measured stretch is periodic).
  energy per clock = Vdd x charge drawn from VPWR + VPB over the N_CYC cycles / N_CYC
                     (the Q load's switching included, the CLK and D sources' not)
  CLK->Q           = 50 % CLK rise to 50 % Q, the mean over the Q rises and over the
                     Q falls of the activity 0.5 run; the figure is the larger of the two
  area             = LEF SIZE (ours build/bcdmr_1/sky130_ufsar_rh__bcdmr_1.lef; none in
                     stand-in mode; the kit's from its LEF)
Ratios ours / kit, goals GOALS (met at every corner): a missed goal needs its row in
tests/unmet.tsv (column 'figure' = the names in GOALS); the test fails on a missed goal
without its row and on a row whose goal is met. Writes <run>/compare_bcdmr.txt.
Self-check first: each goal just met (0.999 x) and just missed (1.001 x), and the four
cases of goal x unmet row.
"""
import os
import subprocess
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import ffbench as fb  # noqa: E402

PERIOD, SLEW, LOAD = 10e-9, 0.1e-9, 5e-15
N_CYC, WARM = 20, 2
# largest time step. The energies move by about 3 % with it (kit dfxtp_1, tt, activity
# 0.1: 34.4 fJ at 200 ps, 36.5 fJ at 50 ps, 37.6 fJ at 20 ps; ours 131.8 / 134.8 / 135.3 fJ);
# CLK->Q by under 1 %. 20 ps would double the CPU time.
TSTEP = 50e-12
ACTIVITIES = [0.0, 0.1, 0.5]
UNMET = "tests/unmet.tsv"
GOALS = [("area", "bcdmr_1 area vs dfxtp_1", 2.5),
         ("clkq", "bcdmr_1 CLK->Q vs dfxtp_1", 1.3),
         ("e0.1", "bcdmr_1 energy per clock at D activity 0.1 vs dfxtp_1", 2.0)]


def d_pattern(a, n=N_CYC):
    """toggle flags of n cycles with exactly round(a n) toggles, spread evenly"""
    k = round(a * n)
    if abs(k - a * n) > 1e-9 or k % 2:
        raise SystemExit("activity %g over %d cycles is not an even whole number of toggles" % (a, n))
    return [int((i + 1) * k // n > i * k // n) for i in range(n)]


def unmet_rows(path=UNMET):
    rows = set()
    if os.path.isfile(path):
        for i, line in enumerate(open(path)):
            w = line.rstrip("\n").split("\t")
            if i == 0 or not w[0].strip():
                continue
            rows.add(w[0].strip())
    return rows


def judge(ratio, goal, has_row):
    """-> None when the state is right, else the complaint"""
    met = fb.ratio_met(ratio, goal)
    if not met and not has_row:
        return "goal missed (%.3f > %g) and no row in %s" % (ratio, goal, UNMET)
    if met and has_row:
        return "goal met (%.3f <= %g) but %s still has its row" % (ratio, goal, UNMET)
    return None


def self_check():
    bad = []
    for key, fig, goal in GOALS:
        for f, met in ((0.999, True), (1.001, False), (1.0, True)):
            if fb.ratio_met(goal * f, goal) != met:
                bad.append("%s: ratio %g x goal judged %s" % (key, f, "met" if not met else "missed"))
            for row in (True, False):
                ok = judge(goal * f, goal, row) is None
                if ok != (met != row):
                    bad.append("%s: ratio %g x goal, row %s judged %s" % (key, f, row, ok))
        if fb.ratio_met(None, goal):
            bad.append("%s: an unmeasured ratio was met" % key)
    for a in ACTIVITIES:
        p = d_pattern(a)
        if sum(p) != round(a * N_CYC):
            bad.append("activity %g: %d toggles" % (a, sum(p)))
    return bad


def extract_kit(run):
    """the kit dfxtp_1 alone out of the kit GDS, Magic R+C extraction -> netlist path"""
    import klayout.db as kdb
    d = os.path.join(run, "kit", fb.KITFF)
    os.makedirs(d, exist_ok=True)
    ly = kdb.Layout()
    ly.read(fb.KITGDS)
    c = ly.cell(fb.KITFF)
    if c is None:
        raise SystemExit("%s not in %s" % (fb.KITFF, fb.KITGDS))
    o = kdb.SaveLayoutOptions()
    o.add_cell(c.cell_index())
    ly.write(os.path.join(d, fb.KITFF + ".gds"), o)
    del ly
    repo = os.getcwd()
    env = dict(os.environ, REPO=repo, GDS=fb.KITFF + ".gds", NAME=fb.KITFF)
    r = subprocess.run(["bash", os.path.join(repo, "scripts/run_magic.sh"), os.path.join(repo, "scripts/extract_kit.tcl"),
                        "extract.log"], cwd=d, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    net = os.path.join(d, fb.KITFF + "_rc.spice")
    if r.returncode != 0 or not os.path.isfile(net):
        raise SystemExit("Magic extraction of %s failed:\n%s" % (fb.KITFF, r.stdout))
    return net


def crossings(t, v, level, rising):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) / (b - a) * (t[i] - t[i - 1]))
    return out


def bench(job):
    corner, run, cells = job
    L, vdd = fb.sb.header(corner, [c["net"] for c in cells])
    L.append(".option method=gear")
    first = WARM * PERIOD
    L.append(fb.clock_source("VCLK", "clk", vdd, PERIOD, PERIOD, SLEW))
    r = SLEW / 0.6
    t0, t1 = first - PERIOD / 4, first - PERIOD / 4 + N_CYC * PERIOD
    for ai, a in enumerate(ACTIVITIES):
        pat = d_pattern(a)
        pts, v = ["0 0"], 0
        for k, tog in enumerate(pat):
            if tog:      # D moves at the falling edge of cycle k (edge first + k P)
                tc = first + k * PERIOD + PERIOD / 2
                pts += ["%.6gn %g" % ((tc - r / 2) * 1e9, v * vdd), "%.6gn %g" % ((tc + r / 2) * 1e9, (1 - v) * vdd)]
                v = 1 - v
        L.append("VD%d d%d 0 PWL(%s)" % (ai, ai, " ".join(pts)))
        for c in cells:
            x = "%s%d" % (c["tag"], ai)
            L += ["VP%s vp%s 0 %g" % (x, x, vdd), "VB%s vb%s 0 %g" % (x, x, vdd), "CL%s q%s 0 %g" % (x, x, LOAD)]
            nets = {"D": "d%d" % ai, "CLK": "clk", "Q": "q" + x, "VPWR": "vp" + x, "VPB": "vb" + x,
                    "VGND": "0", "VNB": "0"}
            L.append(fb.sb.instance("X" + x, c["sub"], c["ports"], nets))
    s = fb.Session(os.path.join(run, corner), "energy", L)
    try:
        vecs = ["v(clk)"] + ["v(q%s%d)" % (c["tag"], len(ACTIVITIES) - 1) for c in cells]
        t, cols = s.tran(first + N_CYC * PERIOD + 0.5 * PERIOD, vecs, tstep=TSTEP)
        meas = []
        for ai in range(len(ACTIVITIES)):
            for c in cells:
                x = "%s%d" % (c["tag"], ai)
                meas += ["meas tran qp%s integ i(VP%s) from=%.6gn to=%.6gn" % (x, x, t0 * 1e9, t1 * 1e9),
                         "meas tran qb%s integ i(VB%s) from=%.6gn to=%.6gn" % (x, x, t0 * 1e9, t1 * 1e9),
                         'echo "RES qp%s $&qp%s"' % (x, x), 'echo "RES qb%s $&qb%s"' % (x, x)]
        out = s.cmd(meas)
    finally:
        s.close()
    res = {}
    for line in out:
        w = line.split()
        if len(w) == 3 and w[0] == "RES":
            try:
                res[w[1]] = float(w[2])
            except ValueError:
                pass
    fig = {}
    clk_r = crossings(t, cols[0], vdd / 2, True)
    for ci, c in enumerate(cells):
        e = {}
        for ai, a in enumerate(ACTIVITIES):
            x = "%s%d" % (c["tag"], ai)
            if "qp" + x not in res or "qb" + x not in res:
                raise SystemExit("%s: energy of %s not measured" % (corner, x))
            e[a] = -vdd * (res["qp" + x] + res["qb" + x]) / N_CYC
        q = cols[1 + ci]
        d = {}
        for rising in (True, False):
            ds = []
            for tq in crossings(t, q, vdd / 2, rising):
                if tq < first:
                    continue
                tc = max([x for x in clk_r if x <= tq], default=None)
                if tc is not None:
                    ds.append(tq - tc)
            d[rising] = sum(ds) / len(ds) if ds else None
        n_edges = len([x for x in crossings(t, q, vdd / 2, True) + crossings(t, q, vdd / 2, False) if x >= first])
        fig[c["tag"]] = dict(e=e, rise=d[True], fall=d[False], n=n_edges)
    return corner, vdd, fig


def main():
    run = os.path.abspath(sys.argv[1])
    tm = fb.Timer()
    bad = self_check()
    if not fb.self_check_ok(bad, "each goal met at 0.999 x and missed at 1.001 x; goal x %s row judged "
                            "right" % UNMET):
        return 1
    print("netlists: %s" % fb.mode())
    net = fb.need_netlist("rc")
    if net is None:
        print("FAIL: no BCDMR netlist")
        return 1
    try:
        knet = extract_kit(run)
    except SystemExit as e:
        print("FAIL: %s" % e)
        return 1
    print("kit %s extracted: %s (%s)" % (fb.KITFF, os.path.relpath(knet), tm.report("so far")))
    cells = [dict(tag="k", sub=fb.KITFF, net=knet), dict(tag="o", sub=fb.SUB, net=net)]
    for c in cells:
        c["ports"] = fb.cd.subckt_ports(c["net"], c["sub"])
        miss = [p for p in ("D", "CLK", "Q") + tuple(fb.cd.POWER_PINS) if p not in c["ports"]]
        if miss:
            print("FAIL: %s has no ports %s (%s)" % (c["net"], miss, c["ports"]))
            return 1
    try:
        res = fb.pmap(bench, [(c, run, cells) for c in fb.CORNERS])
    except (Exception, SystemExit) as e:
        print("FAIL: bench: %s" % e)
        return 1
    # ---- area
    kw, kh = fb.cd.lef_size(fb.KITLEF, fb.KITFF)
    lef = fb.lef()
    if lef and os.path.isfile(lef):
        ow, oh = fb.cd.lef_size(lef, fb.SUB)
        area = (kw * kh, ow * oh)
    elif lef:
        print("FAIL: no LEF %s" % lef)
        return 1
    else:
        area = (kw * kh, None)
    out = ["sky130_ufsar_rh__bcdmr_1 vs sky130_fd_sc_hd__dfxtp_1, both R+C extracted (scripts/extract_rc.tcl); "
           "ratio = ours / kit", "ours: " + fb.mode(),
           "bench: CLK %g ns, 20-80 %% slew %g ns, Q load %g fF, %d measured cycles; energy per clock = Vdd x "
           "Q(VPWR + VPB) / cycles" % (PERIOD * 1e9, SLEW * 1e9, LOAD * 1e15, N_CYC), "",
           "%-34s %12s %12s %8s" % ("figure", "kit", "ours", "ratio")]
    ratios = {"area": area[1] / area[0] if area[1] else None, "clkq": None, "e0.1": None}
    out.append("%-34s %12.4g %12s %8s" % ("area um2", area[0], "%.4g" % area[1] if area[1] else "n/a",
                                           "%.3f" % ratios["area"] if ratios["area"] else "n/a"))
    worst = {"clkq": 0.0, "e0.1": 0.0}
    for corner, vdd, fig in res:
        k, o = fig["k"], fig["o"]
        s = corner.split("_")[0]
        for tag in ("k", "o"):
            if fig[tag]["n"] != round(ACTIVITIES[-1] * N_CYC):
                print("FAIL: %s %s: Q moved %d times in the activity 0.5 run" % (corner, tag, fig[tag]["n"]))
                return 1
            if fig[tag]["rise"] is None or fig[tag]["fall"] is None:
                print("FAIL: %s %s: no CLK->Q measured" % (corner, tag))
                return 1
        for a in ACTIVITIES:
            r = o["e"][a] / k["e"][a]
            out.append("%-34s %12.4g %12.4g %8.3f" % ("%s energy/clock act %g fJ" % (s, a), k["e"][a] * 1e15,
                                                      o["e"][a] * 1e15, r))
            if a == 0.1:
                worst["e0.1"] = max(worst["e0.1"], r)
        for lab, key in (("rise", "rise"), ("fall", "fall")):
            out.append("%-34s %12.4g %12.4g %8.3f" % ("%s CLK->Q %s ps" % (s, lab), k[key] * 1e12, o[key] * 1e12,
                                                      o[key] / k[key]))
        kq, oq = max(k["rise"], k["fall"]), max(o["rise"], o["fall"])
        out.append("%-34s %12.4g %12.4g %8.3f" % ("%s CLK->Q max(rise,fall) ps" % s, kq * 1e12, oq * 1e12, oq / kq))
        worst["clkq"] = max(worst["clkq"], oq / kq)
    ratios["clkq"], ratios["e0.1"] = worst["clkq"], worst["e0.1"]
    rows = unmet_rows()
    fails = []
    out += ["", "goals (ours / kit, at every corner):"]
    for key, figname, goal in GOALS:
        rt = ratios[key]
        if rt is None:
            out.append("  %-58s <= %-4g  not measured (%s)" % (figname, goal, fb.mode()))
            continue
        c = judge(rt, goal, figname in rows)
        out.append("  %-58s <= %-4g  %.3f  %s%s" % (figname, goal, rt, "met" if fb.ratio_met(rt, goal) else "MISSED",
                                                     " (row in %s)" % UNMET if figname in rows else ""))
        if c:
            fails.append("%s: %s" % (figname, c))
    text = "\n".join(out) + "\n"
    open(os.path.join(run, "compare_bcdmr.txt"), "w").write(text)
    print(text)
    print(tm.report("test 38"))
    if fails:
        print("FAIL: " + "; ".join(fails))
        return 1
    print("PASS: area %s, CLK->Q %.3f, energy at activity 0.1 %.3f (ours / kit); every missed goal has its row"
          % ("%.3f" % ratios["area"] if ratios["area"] else "n/a", ratios["clkq"], ratios["e0.1"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

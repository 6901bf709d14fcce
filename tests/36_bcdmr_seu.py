#!/usr/bin/env python3
"""36 bcdmr_seu: single-event upsets of sky130_ufsar_rh__bcdmr_1 against the kit's
sky130_fd_sc_hd__dfxtp_1, with the strike spec of tests/cases/seu.txt (double-exponential
current pulse, 1 fC - 1 pC, strike times over the whole clock period with both clock
edges, T_SET 1 ns: a strike FLIPS Q when Q is beyond Vdd/2 from its expected value at any
time from strike + T_SET to the end of its window; a shorter excursion is a transient).

  BCDMR      the C-annotated extraction (ffbench.netlist('c'); BCDMR_STANDIN=1: the
             schematic stand-in). Every storage node (m0a m0b m1a m1b km0 km1 s0a s0b s1a
             s1b ks0 ks1; the netlist's own feedback loops must give exactly these) is
             struck in turn, current out of and into it, D=0 and D=1, every charge x
             strike time, tt and ss: Q must never flip.
  dfxtp_1    its kit spice netlist copied into the run folder; its storage nodes found
             the same way from its netlist; per node and corner the critical charge by
             log bisection (qcrit_lo..qcrit_hi, qcrit_steps steps, every strike time, both
             polarities, both data values in each step). A node with no flip at 1 pC
             fails the test: the bench would be blind.
  damage     a damaged copy of the same netlist, swept as above at tt with 1 pC
             (DAMAGE_CHARGES): Q must flip somewhere. The damage is DAMAGE below: the
             slave C-element CS1 reduced to an inverter of s0b (its two s1a-gated devices
             tied on), so that one latch (SL0) alone decides ks1. Removing a keeper
             inverter, as first planned, is NOT caught (see DAMAGE).
The table (dfxtp_1 Qcrit per node and corner; BCDMR 'no flip up to 1 pC' per node) is
written to <run>/seu_report.md and compared with the committed tests/cases/bcdmr_seu_report.md:
the BCDMR verdicts must be equal, each dfxtp_1 Qcrit within the spec's tolerance (10 %).
Gates, each with its cases just past the limit on both sides (self_check, before any
simulation): the flip criterion (T_SET, Vdd/2), the Qcrit gate (a flip at or below 1 pC),
the bisection, the report tolerance, the strike charge (STRIKE_TOL, one resistor deck).
"""
import math
import os
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import ffbench as fb  # noqa: E402

SPEC = "tests/cases/seu.txt"
REPORT = "tests/cases/bcdmr_seu_report.md"
PER_RUN = 12                      # BCDMR combinations per ngspice process (one transient each)
STRIKE_TOL = 0.01                 # delivered strike charge vs Q
# Damage (b). First planned: one keeper inverter removed (ffbench.drop_inverter). Swept
# at 1 pC over every node, both polarities, both data values, all 10 strike times, tt and
# ss, on the extraction of 18:02: no removal is caught, neither any single inverter (KM0,
# KM1, KS0, KS1) nor a whole keeper (both inverters of KM, or of KS). A keeper only works
# while its two C-elements are in hold (their inputs disagree after a latch upset); that
# lasts at most the rest of the half period in which the latch holds, and a floating
# keeper node keeps its charge that long. (On the schematic stand-in, without wiring
# capacitance, KS1 alone was caught at 1 pC, D=0, s1b struck at the falling edge.) The
# damage used instead breaks the redundancy the bench exists to check: C-element CS1's
# s1a-gated NMOS and PMOS always on, so ks1 = !s0b.
DAMAGE = ("tie_on", "s1a", "ks1", "C-element CS1 reduced to an inverter of s0b (s1a-gated pair tied on)")
DAMAGE_CHARGES = [1e-12]          # the sweep of the damaged netlist: these charges only
ROLES = {"a_466_413#": "master, latch node", "a_634_159#": "master, inverter output",
         "a_891_413#": "slave, latch node", "a_1059_315#": "slave, inverter output"}
NOFLIP = "no flip up to %g pC"


def within(x, ref, tol):
    """|x - ref| <= tol * |ref| (a missing value never passes)"""
    return x is not None and ref is not None and ref != 0 and abs(x - ref) <= tol * abs(ref)


def qcrit_ok(q, hi):
    """the bench sees the node: it flips at some charge up to hi"""
    return q is not None and q <= hi * (1 + 1e-9)


def bisect(flip_at, lo, hi, steps):
    """log bisection of the smallest charge that flips Q, flip_at(q) -> bool (monotone).
    -> (qcrit, bracket, calls): qcrit None when hi does not flip, lo when lo flips;
    otherwise the smallest charge seen to flip (bracket ratio (hi/lo)^(1/2^steps))"""
    calls = [(hi, flip_at(hi))]
    if not calls[-1][1]:
        return None, (hi, None), calls
    calls.append((lo, flip_at(lo)))
    if calls[-1][1]:
        return lo, (None, lo), calls
    a, b = lo, hi
    for _ in range(int(steps)):
        m = math.sqrt(a * b)
        f = flip_at(m)
        calls.append((m, f))
        if f:
            b = m
        else:
            a = m
    return b, (a, b), calls


# ---------------------------------------------------------------- report
def report_text(spec, kitnodes, qc, bcd, mode):
    L = ["# SEU report: sky130_ufsar_rh__bcdmr_1 and sky130_fd_sc_hd__dfxtp_1", "",
         "Written by tests/36_bcdmr_seu.py (strike spec tests/cases/seu.txt); the test",
         "compares the tables below with a fresh run: BCDMR verdicts equal, dfxtp_1 Qcrit",
         "within %g %%. Generated from: %s." % (100 * spec["tolerance"], mode), "",
         "Strike: double exponential, tau_r %g ps, tau_f %g ps; T_SET %g ns; period %g ns;"
         % (spec["tau_r"] * 1e12, spec["tau_f"] * 1e12, spec["t_set"] * 1e9, spec["period"] * 1e9),
         "%d strike times per period (both clock edges); current out of and into the node;"
         % len(spec["phases"]), "D = 0 and D = 1; Q load 5 fF.", "",
         "## sky130_fd_sc_hd__dfxtp_1: critical charge (fC)", "",
         "Smallest charge that flips Q (log bisection %g fC - %g pC, %d steps; over every"
         % (spec["qcrit_lo"] * 1e15, spec["qcrit_hi"] * 1e12, spec["qcrit_steps"]),
         "strike time, polarity and data value).", "",
         "| node | role | %s |" % " | ".join(fb.CORNERS), "|---|---|%s" % ("---|" * len(fb.CORNERS))]
    for n in kitnodes:
        L.append("| %s | %s | %s |" % (n, ROLES.get(n, "?"), " | ".join(
            "none up to %g pC" % (spec["qcrit_hi"] * 1e12) if qc[(n, c)] is None else "%.4g" % (qc[(n, c)] * 1e15)
            for c in fb.CORNERS)))
    L += ["", "## sky130_ufsar_rh__bcdmr_1: Q flips", "",
          "Every storage node, both polarities, both data values, charges %s fC."
          % ", ".join("%g" % (q * 1e15) for q in spec["charges"]), "",
          "| node | component | %s |" % " | ".join(fb.CORNERS), "|---|---|%s" % ("---|" * len(fb.CORNERS))]
    for n in fb.NODES:
        L.append("| %s | %s | %s |" % (n, fb.COMP_OF[n], " | ".join(bcd[(n, c)] for c in fb.CORNERS)))
    return "\n".join(L) + "\n"


def parse_report(text):
    """-> dict ('dfxtp'|'bcdmr', node, corner) -> cell text"""
    out, sec, cols = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            sec = "dfxtp" if "dfxtp_1" in line else "bcdmr" if "bcdmr_1" in line else None
            cols = None
            continue
        if not line.startswith("|") or sec is None:
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "node":
            cols = cells
            continue
        if cols is None or set(cells[0]) <= set("-"):
            continue
        for c, v in zip(cols[2:], cells[2:]):
            out[(sec, cells[0], c)] = v
    return out


def compare_reports(meas, ref, tol):
    """-> list of differences (empty when the committed report holds)"""
    diff = []
    for k in sorted(set(meas) | set(ref)):
        a, b = meas.get(k), ref.get(k)
        if a is None or b is None:
            diff.append("%s: %s in the run, %s committed" % ("/".join(k), a, b))
            continue
        if k[0] == "bcdmr":
            if a != b:
                diff.append("%s: '%s' in the run, '%s' committed" % ("/".join(k), a, b))
            continue
        try:
            x, y = float(a), float(b)
        except ValueError:
            if a != b:
                diff.append("%s: '%s' in the run, '%s' committed" % ("/".join(k), a, b))
            continue
        if not within(x, y, tol):
            diff.append("%s: %s fC in the run, %s fC committed (%+.1f %%, tolerance %g %%)"
                        % ("/".join(k), a, b, 100 * (x - y) / y, 100 * tol))
    return diff


# ---------------------------------------------------------------- self-check
def self_check(spec):
    bad = fb.flip_self_check(spec)
    # Qcrit gate: a flip just below / at / just above 1 pC
    hi = spec["qcrit_hi"]
    for q, want in ((0.99 * hi, True), (hi, True), (1.01 * hi, False), (None, False)):
        if qcrit_ok(q, hi) != want:
            bad.append("qcrit gate %s gave %s" % (q, not want))
    # bisection on synthetic thresholds
    lo, steps = spec["qcrit_lo"], spec["qcrit_steps"]
    res = (hi / lo) ** (1.0 / 2 ** steps)
    for thr in (3.7e-15, 0.99 * hi, 1.01 * hi, 0.5 * lo, 1.2e-16):
        q, br, calls = bisect(lambda x: x >= thr, lo, hi, steps)
        if len(calls) > steps + 2:
            bad.append("bisection made %d calls" % len(calls))
        if thr > hi:
            ok = q is None
        elif thr <= lo:
            ok = q == lo
        else:
            ok = q is not None and thr <= q <= thr * res * (1 + 1e-9)
        if not ok or qcrit_ok(q, hi) != (thr <= hi):
            bad.append("bisection threshold %g gave %s (gate %s)" % (thr, q, qcrit_ok(q, hi)))
    # report tolerance (and the strike charge check, same function)
    for tol in (spec["tolerance"], STRIKE_TOL):
        for ref in (12.3, 0.37, 1000.0):
            for f, want in ((1 + 1.01 * tol, False), (1 - 1.01 * tol, False),
                            (1 + 0.99 * tol, True), (1 - 0.99 * tol, True)):
                if within(ref * f, ref, tol) != want:
                    bad.append("within %g: %g vs %g gave %s" % (tol, ref * f, ref, not want))
    # report comparison end to end: a Qcrit 1.01 x tol off fails, a changed verdict fails
    kn = ["a_466_413#"]
    qc = {(n, c): 5e-15 for n in kn for c in fb.CORNERS}
    bcd = {(n, c): NOFLIP % 1 for n in fb.NODES for c in fb.CORNERS}
    ref = parse_report(report_text(spec, kn, qc, bcd, "self-check"))
    if compare_reports(ref, ref, spec["tolerance"]) or len(ref) != len(fb.CORNERS) * (1 + len(fb.NODES)):
        bad.append("report does not compare with itself (%d cells)" % len(ref))
    for f, want in ((1 + 1.01 * spec["tolerance"], 1), (1 - 1.01 * spec["tolerance"], 1),
                    (1 + 0.99 * spec["tolerance"], 0), (1 - 0.99 * spec["tolerance"], 0)):
        q2 = dict(qc)
        q2[(kn[0], fb.CORNERS[1])] = 5e-15 * f
        if len(compare_reports(parse_report(report_text(spec, kn, q2, bcd, "x")), ref, spec["tolerance"])) != want:
            bad.append("report Qcrit x %g not judged right" % f)
    b2 = dict(bcd)
    b2[("ks1", fb.CORNERS[0])] = "FLIP at 1000 fC"
    if not compare_reports(parse_report(report_text(spec, kn, qc, b2, "x")), ref, spec["tolerance"]):
        bad.append("a changed BCDMR verdict passed")
    q3 = dict(qc)
    q3[(kn[0], fb.CORNERS[0])] = None
    if not compare_reports(parse_report(report_text(spec, kn, q3, bcd, "x")), ref, spec["tolerance"]):
        bad.append("a lost Qcrit passed")
    return bad


def strike_charge_check(run, spec):
    """the strike source delivers Q, with the right sign: a 1 kOhm resistor deck (no models)"""
    L = ["Rn n 0 1k", "Rp p 0 1k"]
    q = 100e-15
    L.append(fb.strike("ISN", "n", 1e-9, q, "out", spec))
    L.append(fb.strike("ISP", "p", 1e-9, q, "in", spec))
    L += [".control", "tran 0.1p 3n", "meas tran qn integ v(n) from=0 to=3n",
          "meas tran qp integ v(p) from=0 to=3n", 'echo "RES qn $&qn"', 'echo "RES qp $&qp"', "quit", ".endc"]
    res, _ = fb.ngspice(os.path.join(run, "strike_check"), "strike", L)
    qn = res.get("qn") / 1e3 if res.get("qn") is not None else None
    qp = res.get("qp") / 1e3 if res.get("qp") is not None else None
    print("strike source: %s C out of the node, %s C into it, for Q = %g C" % (qn, qp, q))
    return within(qn, -q, STRIKE_TOL) and within(qp, q, STRIKE_TOL)


# ---------------------------------------------------------------- main
def main():
    run = os.path.abspath(sys.argv[1])
    tm = fb.Timer()
    spec = fb.read_spec(SPEC)
    bad = self_check(spec)
    if not fb.self_check_ok(bad, "flip criterion (T_SET +-2 ps, Vdd/2 +-1 %, window end +-2 ps), Qcrit "
                            "gate (0.99/1.01 pC), bisection, report tolerance and strike charge "
                            "(1.01/0.99 x tol) all judged right"):
        return 1
    if not strike_charge_check(run, spec):
        print("FAIL: the strike source does not deliver its charge within %g %%" % (100 * STRIKE_TOL))
        return 1
    print("netlists: %s" % fb.mode())
    net = fb.need_netlist("c")
    if net is None:
        print("FAIL: no BCDMR netlist")
        return 1
    found = fb.storage_nodes(fb.subckt(net, fb.SUB)[1])
    if sorted(found) != sorted(fb.NODES):
        print("FAIL: storage nodes of %s from its feedback loops: %s; expected %s" % (net, found, fb.NODES))
        return 1
    kitnet = fb.kit_subckt(os.path.join(run, "kit"))
    kitnodes = fb.storage_nodes(fb.subckt(kitnet, fb.KITFF)[1])
    print("storage nodes: BCDMR %s (from its loops, as named); dfxtp_1 %s" % (" ".join(found), " ".join(kitnodes)))
    if len(kitnodes) < 2:
        print("FAIL: dfxtp_1 storage nodes not found")
        return 1
    os.makedirs(os.path.join(run, "damage"), exist_ok=True)
    dpath = os.path.join(run, "damage", "%s_damaged.spice" % fb.SUB)
    if DAMAGE[0] == "tie_on":
        dnet, changed = fb.tie_on(net, fb.SUB, DAMAGE[1], DAMAGE[2], dpath)
    else:                                   # ("drop", keeper inverter name)
        dnet, changed = fb.drop_inverter(net, fb.SUB, *fb.KEEPER_INVS[DAMAGE[1]], dest=dpath)
    print("damage: %s: devices %s" % (DAMAGE[-1], " ".join(changed)))

    # ---- jobs: BCDMR sweeps (both corners), damaged sweep (tt), dfxtp bisections
    combos = [dict(d=d, hits=[(n, p)]) for n in fb.NODES for p in ("out", "in") for d in (0, 1)]
    jobs = []
    for c in fb.CORNERS:
        for j in fb.sweep_jobs(os.path.join(run, "bcdmr"), net, fb.SUB, c, combos, spec, spec["charges"],
                               spec["phases"], PER_RUN):
            j["kind"] = "bcdmr"
            jobs.append(j)
    for j in fb.sweep_jobs(os.path.join(run, "damage"), dnet, fb.SUB, fb.CORNERS[0], combos, spec,
                           DAMAGE_CHARGES, spec["phases"], PER_RUN):
        j["kind"] = "damage"
        jobs.append(j)
    kports = fb.cd.subckt_ports(kitnet, fb.KITFF)
    for c in fb.CORNERS:
        for n in kitnodes:
            jobs.append(dict(kind="qcrit", corner=c, node=n, net=kitnet, ports=kports,
                             folder=os.path.join(run, "dfxtp_1", "%s_%s" % (c, n.strip("#").replace("#", "")))))

    def qcrit_job(job):
        """one node, one corner: one Session, one transient per (polarity, D) and charge;
        a charge flips Q when some polarity and D does (the rest are then skipped)"""
        try:
            combos = [dict(d=d, hits=[(job["node"], p)]) for p in ("out", "in") for d in (0, 1)]
            tfirst, plan, tstop = fb.slot_plan(spec, [0.0], spec["phases"])
            L, vdd, vecs, names = fb.select_deck(job["corner"], [job["net"]], fb.KITFF, job["ports"], [job["node"]],
                                                 plan, spec, tfirst, qparam=True)
            s = fb.Session(job["folder"], "qcrit", L)
            log = []

            def flip_at(q):
                hit = []
                for c in combos:
                    t, cols = s.tran(tstop, vecs, params=fb.select_params(names, c, vdd, {"qc": q}))
                    r = fb.judge(t, cols, [c], plan, vdd, spec)[0]
                    hit = [(c["hits"][0][1], c["d"], plan[m][1]) for m in range(len(plan)) if r[m][0]]
                    if hit:
                        break
                log.append((q, hit))
                return bool(hit)
            try:
                job["qcrit"], job["bracket"], _ = bisect(flip_at, spec["qcrit_lo"], spec["qcrit_hi"],
                                                         spec["qcrit_steps"])
            finally:
                s.close()
            job["log"] = log
        except (Exception, SystemExit) as e:
            job["error"] = "%s: %s" % (job["folder"], e)
        return job

    def any_job(job):
        return qcrit_job(job) if job["kind"] == "qcrit" else fb.run_sweep(job)

    # longest first: the sequential bisections, then the sweeps
    jobs.sort(key=lambda j: 0 if j["kind"] == "qcrit" else 1)
    done = fb.pmap(any_job, jobs)
    errs = [j["error"] for j in done if "error" in j]
    if errs:
        print("\n".join(errs))
        print("FAIL: %d simulations failed" % len(errs))
        return 1
    print("%d ngspice processes: %s" % (len(done), tm.report("so far")))

    fails = []
    # ---- BCDMR: no flip anywhere
    bcd = {}
    lines = []
    for c in fb.CORNERS:
        per = {}
        for j in done:
            if j["kind"] == "bcdmr" and j["corner"] == c:
                for cp, r in zip(j["copies"], j["res"]):
                    per.setdefault(cp["hits"][0][0], []).append((cp, r))
        vdd = fb.cd.corner(c)[2]
        for n in fb.NODES:
            fl = []
            for cp, r in per[n]:
                for q, ph, f, w, st in r:
                    if f:
                        fl.append((q, cp["hits"][0][1], cp["d"], ph, w))
            if fl:
                q0 = min(x[0] for x in fl)
                bcd[(n, c)] = "FLIP at %g fC" % (q0 * 1e15)
                fails.append("BCDMR %s %s: Q flips: %s" % (c, n, ", ".join(
                    "%g fC %s D=%d phase %g (Q %.2f V after T_SET)" % (x[0] * 1e15, x[1], x[2], x[3], x[4])
                    for x in fl[:6])))
            else:
                bcd[(n, c)] = NOFLIP % (max(spec["charges"]) * 1e12)
            after = max((abs(w - cp["d"] * vdd), cp["hits"][0][1], cp["d"], q, ph)
                        for cp, r in per[n] for q, ph, f, w, st in r)
            tran = max((abs(st - cp["d"] * vdd), cp["hits"][0][1], cp["d"], q, ph)
                       for cp, r in per[n] for q, ph, f, w, st in r)
            lines.append("  BCDMR %s %-4s: %3d strikes, %s; largest Q transient %.3f V (%s D=%d %g fC phase %g), "
                         "%.3f V after T_SET" % (c, n, sum(len(r) for cp, r in per[n]), bcd[(n, c)], tran[0],
                                                 tran[1], tran[2], tran[3] * 1e15, tran[4], after[0]))
    print("\n".join(lines))
    # ---- dfxtp_1 Qcrit
    qc = {}
    for j in done:
        if j["kind"] == "qcrit":
            qc[(j["node"], j["corner"])] = j["qcrit"]
            first = [h for q, h in j["log"] if h and q == j["qcrit"]]
            print("  dfxtp_1 %s %-12s Qcrit %s (%d charges tried; flips at Qcrit: %s)" % (
                j["corner"], j["node"], "%.4g fC" % (j["qcrit"] * 1e15) if j["qcrit"] else "none up to 1 pC",
                len(j["log"]), ", ".join("%s D=%d phase %g" % x for x in (first[0] if first else [])[:4])))
            if not qcrit_ok(j["qcrit"], spec["qcrit_hi"]):
                fails.append("dfxtp_1 %s %s: no flip up to %g pC: the bench is blind to this node"
                             % (j["corner"], j["node"], spec["qcrit_hi"] * 1e12))
    # ---- damage must be caught
    dflips = []
    for j in done:
        if j["kind"] == "damage":
            for cp, r in zip(j["copies"], j["res"]):
                for q, ph, f, w, st in r:
                    if f:
                        dflips.append("%s %s D=%d %g fC phase %g" % (cp["hits"][0][0], cp["hits"][0][1], cp["d"],
                                                                   q * 1e15, ph))
    if dflips:
        print("damage caught (%s): Q flips for %s" % (DAMAGE[-1], "; ".join(dflips)))
    else:
        fails.append("damaged BCDMR (%s) shows no flip: the bench misses it" % DAMAGE[-1])
    # ---- report
    text = report_text(spec, kitnodes, qc, bcd, fb.mode())
    open(os.path.join(run, "seu_report.md"), "w").write(text)
    print(text)
    if not os.path.isfile(REPORT):
        fails.append("no committed %s (copy %s/seu_report.md once it is right)" % (REPORT, os.path.relpath(run)))
    else:
        diff = compare_reports(parse_report(text), parse_report(open(REPORT).read()), spec["tolerance"])
        if diff:
            fails.append("%s differs from this run: %s" % (REPORT, "; ".join(diff)))
        else:
            print("committed %s holds (verdicts equal, Qcrit within %g %%)" % (REPORT, 100 * spec["tolerance"]))
    print(tm.report("test 36"))
    if fails:
        print("\n".join("  " + f for f in fails))
        print("FAIL: %d: %s" % (len(fails), fails[0][:200]))
        return 1
    print("PASS: BCDMR no flip up to %g pC on %d nodes x 2 polarities x 2 data x %d charges x %d strike times "
          "at %s; dfxtp_1 Qcrit %s; damage caught (%s)" % (
              spec["qcrit_hi"] * 1e12, len(fb.NODES), len(spec["charges"]), len(spec["phases"]),
              "/".join(fb.CORNERS), ", ".join("%.3g" % (v * 1e15) for v in qc.values() if v), DAMAGE[-1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""37 bcdmr_pairs: critical component pairs of sky130_ufsar_rh__bcdmr_1, by simulation.

Two-node strikes on the C-annotated extraction (ffbench.netlist('c'); BCDMR_STANDIN=1:
the schematic stand-in), tt only: every pair of the 12 storage nodes is struck at once,
both nodes with the same charge (pair_charge of tests/cases/seu.txt: 100 fC), each with
the polarity that flips its fault-free value (current out of a node at 1, into a node at
0), at each strike time of pair_phases (both clock edges among them), D=0 and D=1. A pair
is critical when its strike flips Q (the T_SET criterion of tests/36: Q beyond Vdd/2 from
its expected value at any time from strike + T_SET to the end of the window).
Nodes group into components ML0 {m0a,m0b}, ML1 {m1a,m1b}, KM {km0,km1}, SL0 {s0a,s0b},
SL1 {s1a,s1b}, KS {ks0,ks1}; a component pair is critical for Q0 (Q1) when some node
pair across them flips Q with D=0 (D=1).
Writes <run>/critical_pairs.txt and compares it with the committed
cells/bcdmr_1/critical_pairs.txt (read by scripts/critical_distance.tcl: '#' comments,
then lines 'COMP_A COMP_B Q0|Q1|both'): the same pairs with the same data values.
Also writes <run>/components.txt ('NAME net net', the distance script's COMPONENTS).
Self-check first: the flip criterion just inside / past T_SET and Vdd/2, and the pair
file comparison refusing one pair more, one less, or one data value changed.
"""
import itertools
import os
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)
import ffbench as fb  # noqa: E402

SPEC = "tests/cases/seu.txt"
COMMITTED = "cells/bcdmr_1/critical_pairs.txt"
PER_RUN = 17                # node-pair combinations per ngspice process (one transient each)
CORNER = "tt_025C_1v80"
ORDER = [c for c, _ in fb.COMPONENTS]
# expected from the BCDMR papers (reported against, not assumed)
PAPER = {("ML0", "ML1"), ("SL0", "SL1"), ("ML0", "KM"), ("ML1", "KM"), ("SL0", "KS"), ("SL1", "KS")}


def key(a, b):
    return tuple(sorted((a, b), key=ORDER.index))


def pairs_text(crit, spec, mode):
    """crit: dict (A, B) -> set of 'Q0'/'Q1' -> the file text"""
    L = ["# sky130_ufsar_rh__bcdmr_1: critical component pairs, written by tests/37_bcdmr_pairs.py",
         "# (read by scripts/critical_distance.tcl). A pair is critical when a two-node strike",
         "# (%g fC on each node, each with the polarity that flips it, %d strike times per"
         % (spec["pair_charge"] * 1e15, len(spec["pair_phases"])),
         "# period, %s) flips Q past T_SET = %g ns. Q0: with D=0 (Q=0), Q1: with D=1, both: both."
         % (CORNER, spec["t_set"] * 1e9),
         "# components: " + "; ".join("%s = %s" % (c, " ".join(n)) for c, n in fb.COMPONENTS),
         "# generated from: " + mode,
         "# COMP_A COMP_B Q0|Q1|both"]
    for a, b in sorted(crit, key=lambda k: (ORDER.index(k[0]), ORDER.index(k[1]))):
        q = crit[(a, b)]
        L.append("%s %s %s" % (a, b, "both" if q == {"Q0", "Q1"} else sorted(q)[0]))
    return "\n".join(L) + "\n"


def parse_pairs(text):
    """-> dict (A, B) -> 'Q0'|'Q1'|'both'; raises on a bad line"""
    out = {}
    for line in text.splitlines():
        w = line.split("#", 1)[0].split()
        if not w:
            continue
        if len(w) != 3 or w[0] not in ORDER or w[1] not in ORDER or w[2] not in ("Q0", "Q1", "both"):
            raise ValueError("bad line %r" % line)
        k = key(w[0], w[1])
        if k in out:
            raise ValueError("pair %s %s twice" % k)
        out[k] = w[2]
    return out


def compare_pairs(meas, ref):
    """-> list of differences"""
    diff = []
    for k in sorted(set(meas) | set(ref)):
        if meas.get(k) != ref.get(k):
            diff.append("%s %s: %s in the run, %s committed" % (k[0], k[1], meas.get(k, "not critical"),
                                                                ref.get(k, "not critical")))
    return diff


def self_check(spec):
    bad = fb.flip_self_check(spec)
    crit = {("ML0", "ML1"): {"Q0", "Q1"}, ("SL0", "KS"): {"Q1"}}
    ref = parse_pairs(pairs_text(crit, spec, "self-check"))
    if compare_pairs(ref, ref) or ref != {("ML0", "ML1"): "both", ("SL0", "KS"): "Q1"}:
        bad.append("pair file does not read back: %s" % ref)
    for what, c2 in (("one pair more", {**crit, ("KM", "KS"): {"Q0"}}),
                     ("one pair less", {("ML0", "ML1"): {"Q0", "Q1"}}),
                     ("both -> Q0", {("ML0", "ML1"): {"Q0"}, ("SL0", "KS"): {"Q1"}}),
                     ("Q1 -> both", {("ML0", "ML1"): {"Q0", "Q1"}, ("SL0", "KS"): {"Q0", "Q1"}})):
        if not compare_pairs(parse_pairs(pairs_text(c2, spec, "x")), ref):
            bad.append("pair comparison passed with %s" % what)
    if parse_pairs("KS SL0 Q1\n") != {("SL0", "KS"): "Q1"}:
        bad.append("pair order not normalised")
    for line in ("ML0 ML1", "ML0 XX both", "ML0 ML1 Q2"):
        try:
            parse_pairs(line)
            bad.append("bad line %r accepted" % line)
        except ValueError:
            pass
    return bad


def main():
    run = os.path.abspath(sys.argv[1])
    tm = fb.Timer()
    spec = fb.read_spec(SPEC)
    bad = self_check(spec)
    if not fb.self_check_ok(bad, "flip criterion (T_SET +-2 ps, Vdd/2 +-1 %, window end +-2 ps) and "
                            "pair comparison (one more, one less, data value changed) judged right"):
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
    combos = []
    for a, b in itertools.combinations(fb.NODES, 2):
        for d in (0, 1):
            combos.append(dict(d=d, hits=[(n, "out" if fb.value(n, d) else "in") for n in (a, b)]))
    jobs = fb.sweep_jobs(os.path.join(run, "pairs"), net, fb.SUB, CORNER, combos, spec, [spec["pair_charge"]],
                         spec["pair_phases"], PER_RUN)
    done = fb.pmap(fb.run_sweep, jobs)
    errs = [j["error"] for j in done if "error" in j]
    if errs:
        print("\n".join(errs))
        print("FAIL: %d simulations failed" % len(errs))
        return 1
    print("%d node pairs x 2 data values x %d strike times, %d transients: %s" % (
        len(combos) // 2, len(spec["pair_phases"]), len(jobs), tm.report("simulation")))
    crit, lines = {}, []
    for j in done:
        for cp, r in zip(j["copies"], j["res"]):
            (a, pa), (b, pb) = cp["hits"]
            fl = [ph for q, ph, f, w, st in r if f]
            if fl:
                k = key(fb.COMP_OF[a], fb.COMP_OF[b])
                crit.setdefault(k, set()).add("Q%d" % cp["d"])
                lines.append("  %s(%s)+%s(%s) D=%d flips Q at phases %s -> %s %s" % (
                    a, pa, b, pb, cp["d"], " ".join("%g" % p for p in fl), k[0], k[1]))
    print("node pairs that flip Q:")
    print("\n".join(lines) if lines else "  none")
    text = pairs_text(crit, spec, fb.mode())
    open(os.path.join(run, "critical_pairs.txt"), "w").write(text)
    open(os.path.join(run, "components.txt"), "w").write(
        "".join("%s %s\n" % (c, " ".join(n)) for c, n in fb.COMPONENTS))
    print(text)
    found_keys = set(crit)
    print("against the papers' list: found %s; papers' pairs not found: %s; found beyond the papers: %s" % (
        len(found_keys), " ".join("+".join(k) for k in sorted(PAPER - found_keys)) or "none",
        " ".join("+".join(k) for k in sorted(found_keys - PAPER)) or "none"))
    fails = []
    if not os.path.isfile(COMMITTED):
        fails.append("no committed %s (copy %s/critical_pairs.txt once it is right)" % (COMMITTED, os.path.relpath(run)))
    else:
        try:
            diff = compare_pairs(parse_pairs(text), parse_pairs(open(COMMITTED).read()))
        except ValueError as e:
            diff = ["%s: %s" % (COMMITTED, e)]
        if diff:
            fails.append("%s differs from this run: %s" % (COMMITTED, "; ".join(diff)))
    print(tm.report("test 37"))
    if fails:
        print("FAIL: " + "; ".join(fails))
        return 1
    print("PASS: %d critical component pairs (%s), as committed in %s" % (
        len(crit), ", ".join("%s+%s %s" % (a, b, "/".join(sorted(crit[(a, b)]))) for a, b in sorted(crit)), COMMITTED))
    return 0


if __name__ == "__main__":
    sys.exit(main())

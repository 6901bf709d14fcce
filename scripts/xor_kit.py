#!/usr/bin/env python3
"""Uniqueness of our cells against the kit library sky130_fd_sc_hd.

Usage: $PYTHON_EXE scripts/xor_kit.py [--out DIR] [--kit-gds FILE] [OUR.gds ...]
  default OUR.gds: every build/*/sky130_ufsar_rh__*.gds; top cell = the GDS's top cell.
  The kit GDS is copied at run time from $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/
  into the output folder DIR (default build/xor_kit; never into the repo).

Compared layers: diff 65/20, tap 65/44, poly 66/20, met1 68/20 (drawing only, flattened
and merged). For each (our cell, kit cell):
 (a) equal:     XOR at the origin is empty on every compared layer.
 (b) contained: for some orientation (8: rotations and mirrors) and offset t, the kit cell's
                pattern moved by t minus ours is empty on every compared layer; shapes pasted
                from the kit may merge with ours, the check is a boolean NOT, not a shape match.
     The kit pattern for (b) is the kit cell minus its two met1 power rails (the full-width
     met1 bands y=-0.24..0.24 and 2.48..2.96): our template puts rails on the same pitch by
     construction, so a rail match is no evidence, and leaving the rails out finds a paste
     even when the pasted rails were cut or moved. Kit cells whose pattern is then empty
     (fill_1/2/4/8: rails only) carry no design and are listed as skipped. Kit patterns made
     only of rectangles and without any transistor (poly over diff) -- tap_1/2, tapvgnd*,
     tapvpwrvgnd_1, diode_2, sky130_ef_sc_hd__fill_* -- are a few tap/diffusion strips that
     any cell with larger shapes on that layer contains; they are still searched, and a hit
     is printed as "info: trivial kit pattern ..." without failing.
     Candidate offsets: every (kit vertex, our vertex) pair on the same layer votes for the
     offset that puts one on the other; offsets are verified by votes, highest first (up to
     MAXCAND per kit cell and orientation), after a bounding-box test. A paste of which every
     vertex is hidden inside our own shapes is not found (not a realistic paste: the whole
     kit cell would have to sit inside our shapes on all four layers).
Prefilter: the oriented kit pattern's per-layer bounding box must fit inside ours.

Prints one line per finding and a summary; exit 0 only when nothing is equal or contained.
"""
import glob
import os
import shutil
import sys
import time
from collections import Counter

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "met1": (68, 20)}
RAILS_UM = [(-0.24, 0.24), (2.48, 2.96)]   # sky130_fd_sc_hd met1 rails (2.72 um row)
MAXCAND = 200
KITLIB = "sky130_fd_sc_hd"


def regions(layout, cell):
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def vertices(region):
    pts = []
    for p in region.each():
        pts.extend((q.x, q.y) for q in p.each_point_hull())
        for h in range(p.holes()):
            pts.extend((q.x, q.y) for q in p.each_point_hole(h))
    return pts


def bbox_of(regs):
    b = db.Box()
    for r in regs.values():
        b += r.bbox()
    return b


def fits(kb, ob, t):
    """kit layer bbox kb moved by t inside our layer bbox ob (empty kb always fits)."""
    if kb.empty():
        return True
    if ob.empty():
        return False
    return (kb.left + t[0] >= ob.left and kb.right + t[0] <= ob.right and
            kb.bottom + t[1] >= ob.bottom and kb.top + t[1] <= ob.top)


class Ours:
    def __init__(self, path):
        self.path = path
        ly = db.Layout()
        ly.read(path)
        tops = list(ly.top_cells())
        stem = os.path.splitext(os.path.basename(path))[0]
        named = [c for c in tops if c.name == stem]
        if named:
            top = named[0]
        elif len(tops) == 1:
            top = tops[0]
        else:
            raise SystemExit("FAIL: %s has %d top cells and none named %s" % (path, len(tops), stem))
        self.name = top.name
        self.dbu = ly.dbu
        self.reg = regions(ly, top)
        self.bb = {k: r.bbox() for k, r in self.reg.items()}
        self.cnt = {k: r.count() for k, r in self.reg.items()}
        self.vtx = {k: vertices(r) for k, r in self.reg.items()}


def kit_pattern(regs, dbu):
    """kit regions with the two met1 rail bands removed."""
    pat = dict(regs)
    b = bbox_of(regs)
    if not b.empty():
        cut = db.Region()
        for y0, y1 in RAILS_UM:
            cut.insert(db.Box(b.left - 1000, int(round(y0 / dbu)), b.right + 1000, int(round(y1 / dbu))))
        pat["met1"] = regs["met1"] - cut
    return pat


ORIENTS = [db.Trans(r, m, 0, 0) for m in (False, True) for r in range(4)]


def contained(pat, ours):
    """Returns (trans, offset, votes) of the first verified placement, or None."""
    for o in ORIENTS:
        kp = {k: r.transformed(o) for k, r in pat.items()}
        kb = {k: r.bbox() for k, r in kp.items()}
        # layer-wise prefilter: sizes must fit and our layer must not be empty where kit's is not
        ok = True
        for k in kp:
            if kb[k].empty():
                continue
            ob = ours.bb[k]
            if ob.empty() or kb[k].width() > ob.width() or kb[k].height() > ob.height():
                ok = False
                break
        if not ok:
            continue
        votes = Counter()
        for k, r in kp.items():
            if kb[k].empty():
                continue
            kv = vertices(r)
            ov = ours.vtx[k]
            for (x, y) in kv:
                for (u, v) in ov:
                    votes[(u - x, v - y)] += 1
        cands = sorted(votes.items(), key=lambda it: (-it[1], it[0]))
        n = 0
        for t, nv in cands:
            if not all(fits(kb[k], ours.bb[k], t) for k in kp):
                continue
            n += 1
            if n > MAXCAND:
                break
            if all(kp[k].is_empty() or (kp[k].moved(t[0], t[1]) - ours.reg[k]).is_empty() for k in kp):
                return o, t, nv
    return None


def trivial(pat):
    """only rectangles and no transistor gate (poly over diff)."""
    if not (pat["poly"] & pat["diff"]).is_empty():
        return False
    return all(q.is_box() for r in pat.values() for q in r.each())


def equal(kreg, ours):
    for k in LAYERS:
        if kreg[k].count() != ours.cnt[k] or kreg[k].bbox() != ours.bb[k]:
            return False
    return all((kreg[k] ^ ours.reg[k]).is_empty() for k in LAYERS)


def main(argv):
    out = "build/xor_kit"
    kit_gds = None
    files = []
    i = 0
    while i < len(argv):
        if argv[i] == "--out":
            out = argv[i + 1]; i += 2
        elif argv[i] == "--kit-gds":
            kit_gds = argv[i + 1]; i += 2
        else:
            files.append(argv[i]); i += 1
    if not files:
        files = sorted(glob.glob("build/*/sky130_ufsar_rh__*.gds"))
    if not files:
        print("FAIL: no cells of ours (build/*/sky130_ufsar_rh__*.gds); run make views")
        return 1
    os.makedirs(out, exist_ok=True)
    if kit_gds is None:
        src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                           "libs.ref", KITLIB, "gds", KITLIB + ".gds")
        if not os.path.isfile(src):
            print("nokit: %s missing" % src)
            return 1
        kit_gds = os.path.join(out, KITLIB + ".gds")   # per run folder: parallel runs never share it
        if not os.path.isfile(kit_gds) or os.path.getsize(kit_gds) != os.path.getsize(src):
            shutil.copyfile(src, kit_gds)

    t0 = time.time()
    kly = db.Layout()
    kly.read(kit_gds)
    # every top cell of the kit GDS: sky130_fd_sc_hd__* and the sky130_ef_sc_hd__* it also holds
    kcells = sorted(kly.top_cells(), key=lambda c: c.name)
    kit = []
    for c in kcells:
        reg = regions(kly, c)
        if kly.dbu != 0.001:
            raise SystemExit("FAIL: kit dbu %g, expected 0.001" % kly.dbu)
        kit.append((c.name, reg, kit_pattern(reg, kly.dbu)))
    ours = [Ours(f) for f in files]
    for o in ours:
        if abs(o.dbu - kly.dbu) > 1e-12:
            print("FAIL: %s dbu %g differs from kit dbu %g" % (o.path, o.dbu, kly.dbu))
            return 1
    t1 = time.time()
    print("loaded %d kit cells, %d cells of ours in %.1f s" % (len(kit), len(ours), t1 - t0))

    findings = []
    infos = []
    skipped = [n for n, _, p in kit if all(r.is_empty() for r in p.values())]
    report = open(os.path.join(out, "xor_kit.txt"), "w")
    for o in ours:
        ts = time.time()
        neq = ncont = nchecked = 0
        for name, reg, pat in kit:
            if equal(reg, o):
                findings.append("FOUND equal: %s == %s" % (o.name, name)); neq += 1
            if name in skipped:
                continue
            nchecked += 1
            hit = contained(pat, o)
            if hit:
                tr, t, nv = hit
                where = "%s in %s at %s offset (%.3f, %.3f) um (%d vertex votes)" % (
                    name, o.name, str(tr).split()[0], t[0] * o.dbu, t[1] * o.dbu, nv)
                if trivial(pat):
                    infos.append("info: trivial kit pattern contained, not counted: " + where)
                else:
                    findings.append("FOUND contained: " + where)
                    ncont += 1
        line = "%-32s %s: equal %d, contained %d (%d kit patterns searched) %.1f s" % (
            o.name, o.path, neq, ncont, nchecked, time.time() - ts)
        print(line); report.write(line + "\n")
    if skipped:
        line = "skipped for containment (rails only, empty pattern): " + " ".join(skipped)
        print(line); report.write(line + "\n")
    for f in infos + findings:
        print(f); report.write(f + "\n")
    print("total %.1f s" % (time.time() - t0))
    if findings:
        line = "FAIL: %d kit match(es): %s" % (len(findings), "; ".join(findings))
        print(line); report.write(line + "\n")
        return 1
    line = "PASS: %d cells of ours, none equal to nor containing any of %d %s cells" % (
        len(ours), len(kit), KITLIB)
    print(line); report.write(line + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Per-instance report of the PCell sweep (scripts/pcell_sweep.tcl, tests/03_pcell_sweep.sh).

usage: pcell_sweep_report.py RUNDIR LYRDB
RUNDIR holds instances.tsv, magic_drc.tsv, pcell_sweep.gds and <name>.spice (MOS).
Each error of Magic and of KLayout is given to the instance whose box holds it.
A good instance passes with zero errors of both, a MOS also with its extraction
(nf devices of its model, each W and L as asked) and, for pfet_01v8_hvt, HVTP
enclosing every gate by hvtp.3 (no HVTP on the others). A bad instance passes
when both Magic and KLayout flag its rule. Exit 1 on any failure.
"""
import collections
import csv
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

run, lyrdb = sys.argv[1:3]
insts = list(csv.DictReader(open(f"{run}/instances.tsv"), delimiter="\t"))
for i in insts:
    i["box"] = [float(i[k]) for k in ("x0", "y0", "x1", "y1")]


def owner(x, y):
    for i in insts:
        x0, y0, x1, y1 = i["box"]
        if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
            return i["name"]
    return None


# Magic: rule text and box per error
magic = collections.defaultdict(list)
for line in open(f"{run}/magic_drc.tsv"):
    f = line.rstrip("\n").split("\t")
    if len(f) < 5:
        continue
    x0, y0, x1, y1 = map(float, f[1:5])
    magic[owner((x0 + x1) / 2, (y0 + y1) / 2)].append(f[0])

# KLayout: category and the mean of the item's points
kl = collections.defaultdict(list)
root = ET.parse(lyrdb).getroot()
num = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")
for it in root.find("items").iter("item"):
    cat = (it.findtext("category") or "").strip("'")
    pts = [(float(a), float(b)) for v in it.iter("value") for a, b in num.findall(v.text or "")]
    if not pts:
        kl[None].append(cat)
        continue
    kl[owner(sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))].append(cat)

# GDS: gates (diff & poly) and HVTP
ly = db.Layout()
ly.read(f"{run}/pcell_sweep.gds")
top = ly.cell("pcell_sweep")
um = 1 / ly.dbu


def region(l, d):
    li = ly.find_layer(l, d)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()


gate = region(65, 20) & region(66, 20)
hvtp = region(78, 44)
enc = int(round(0.18 * um))

failed = 0
for i in insts:
    n = i["name"]
    x0, y0, x1, y1 = i["box"]
    box = db.Region(db.Box(int(round(x0 * um)), int(round(y0 * um)), int(round(x1 * um)), int(round(y1 * um))))
    m = collections.Counter(magic.get(n, []))
    k = collections.Counter(kl.get(n, []))
    notes = []
    if i["bad"] == "1":
        rule = i["rule"]
        ok_m = any(rule in r for r in m)
        ok_k = rule in k
        ok = ok_m and ok_k
        notes.append(f"must fail {rule}: magic {sum(m.values())} {'flags it' if ok_m else 'MISSES it'}, "
                     f"klayout {sum(k.values())} {'flags it' if ok_k else 'MISSES it'}")
    else:
        ok = not m and not k
        notes.append(f"magic {sum(m.values())} klayout {sum(k.values())}")
        if m or k:
            notes.append("; ".join(f"{r}:{c}" for r, c in list(m.items()) + list(k.items())))
    if i["kind"] == "mos":
        model = "sky130_fd_pr__" + i["device"]
        nf, w, l = int(i["nf"]), float(i["w"]), float(i["l"])
        devs = []
        for line in open(f"{run}/{n}.spice"):
            if line.startswith("X") or line.startswith("M"):
                f = line.split()
                kv = dict(t.split("=", 1) for t in f if "=" in t)
                mod = [t for t in f if t.startswith("sky130_fd_pr__")]
                devs.append((mod[0] if mod else "?", float(kv.get("w", "nan")), float(kv.get("l", "nan"))))
        good = [d for d in devs if d[0] == model and abs(d[1] - w) < 1e-6 and abs(d[2] - l) < 1e-6]
        ex_ok = len(devs) == nf and len(good) == nf
        notes.append(f"extract {len(good)}/{nf} x {model.split('__')[1]} w={w:g} l={l:g}"
                     + ("" if ex_ok else f" GOT {devs}"))
        ok = ok and ex_ok
        g = gate & box
        h = hvtp & box
        if i["device"] == "pfet_01v8_hvt":
            miss = g.sized(enc) - h
            small = [p for p in h.each() if p.area() / um / um < 0.265 - 1e-9]
            hv_ok = not g.is_empty() and miss.is_empty() and not small
            notes.append("hvtp encloses gates by 0.18" if hv_ok else "HVTP MISSING or short of hvtp.3/hvtp.5")
        else:
            hv_ok = h.is_empty()
            if not hv_ok:
                notes.append("HVTP on a non-hvt device")
        ok = ok and hv_ok
    if not ok:
        failed += 1
    print(f"{'PASS' if ok else 'FAIL'} {n:12s} {i['device']:14s} {i['params']:48s} {' | '.join(notes)}")

stray = magic.get(None, []) + kl.get(None, [])
if stray:
    failed += 1
    print(f"FAIL errors outside every instance: {collections.Counter(stray)}")
print(f"sweep: {len(insts)} instances, {failed} failed")
sys.exit(1 if failed else 0)

#!/usr/bin/env python3
"""DRC probes at the edge of a rule (tests/cases/drc_probes.txt), shared by tests 13 and 14.

  drc_probes.py draw CASES OUTDIR
      writes OUTDIR/probes_fail.gds (top cell probes_fail: every "fail" row) and
      OUTDIR/probes_pass.gds (top cell probes_pass: every "pass" row); probe i sits in
      its own slot x = 4 um * i .. 4 um * i + 3 um.
  drc_probes.py check CASES fail|pass magic|klayout REPORT
      REPORT: Magic's drc_boxes.txt (scripts/magic_drc.tcl) or the deck's .lyrdb
      (scripts/klayout_drc.sh). Each marker is given to the probe whose slot holds the
      marker's centre. fail: every probe has at least one marker of its own rule and no
      marker of any other rule lies anywhere; pass: no marker at all.
      Prints one line per probe; exit 1 on any fault.
"""
import re
import sys
import xml.etree.ElementTree as ET

SLOT = 4.0     # um between probe origins
GRID = 0.005   # um, manufacturing grid


def read_cases(path):
    rows = []
    for line in open(path):
        line = line.split("#", 1)[0].split()
        if not line:
            continue
        name, layer, kind, um, expect, kl, mg = line
        l, d = (int(v) for v in layer.split("/"))
        um = float(um)
        if abs(um / GRID - round(um / GRID)) > 1e-9:
            raise SystemExit("FAIL: probe %s size %g is off the %g um grid" % (name, um, GRID))
        if kind not in ("space", "width") or expect not in ("fail", "pass"):
            raise SystemExit("FAIL: bad probe row %s" % name)
        rows.append(dict(name=name, layer=(l, d), kind=kind, um=um, expect=expect, klayout=kl, magic=mg))
    return rows


def probes(rows, expect):
    return [r for r in rows if r["expect"] == expect]


def draw(rows, outdir):
    import klayout.db as db
    for expect in ("fail", "pass"):
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell("probes_" + expect)
        for i, r in enumerate(probes(rows, expect)):
            li = ly.layer(*r["layer"])
            x = SLOT * i
            if r["kind"] == "space":
                boxes = [(x, 0, x + 1.0, 0.5), (x + 1.0 + r["um"], 0, x + 2.0 + r["um"], 0.5)]
            else:
                boxes = [(x, 0, x + r["um"], 2.0)]
            for b in boxes:
                top.shapes(li).insert(db.DBox(*b))
        path = "%s/probes_%s.gds" % (outdir, expect)
        ly.write(path)
        print("drew %s: %d probes" % (path, len(probes(rows, expect))))


def magic_markers(path):
    """-> [(rule tag, cx, cy)] from drc_boxes.txt (x0 y0 x1 y1 TAB message)."""
    out = []
    for line in open(path):
        if not line.strip():
            continue
        coords, why = line.rstrip("\n").split("\t", 1)
        x0, y0, x1, y1 = (float(v) for v in coords.split())
        m = re.search(r"\(([^()]+)\)\s*$", why)
        out.append((m.group(1) if m else why, (x0 + x1) / 2, (y0 + y1) / 2))
    return out


def klayout_markers(path):
    """-> [(category, cx, cy)] from the deck's .lyrdb: the centre of each item's values."""
    out = []
    root = ET.parse(path).getroot()
    for it in root.find("items").iter("item"):
        cat = (it.findtext("category") or "").strip("'")
        nums = []
        for v in it.iter("value"):
            nums += [float(t) for t in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", (v.text or "").split(":", 1)[-1])]
        xs, ys = nums[0::2], nums[1::2]
        out.append((cat, (min(xs) + max(xs)) / 2 if xs else float("nan"), (min(ys) + max(ys)) / 2 if ys else float("nan")))
    return out


def slot_of(cx, cy, n):
    i = int(cx // SLOT)
    if 0 <= i < n and cx - SLOT * i <= SLOT - 1.0 + 1e-9 and -1.0 <= cy <= 3.0:
        return i
    return None


def check(rows, expect, tool, report):
    ps = probes(rows, expect)
    marks = magic_markers(report) if tool == "magic" else klayout_markers(report)
    faults = 0
    per = [[] for _ in ps]
    stray = []
    for rule, cx, cy in marks:
        i = slot_of(cx, cy, len(ps))
        if i is None:
            stray.append((rule, cx, cy))
        else:
            per[i].append(rule)
    for r, got in zip(ps, per):
        want = r[tool]
        if expect == "fail":
            own = sum(1 for g in got if g == want)
            other = sorted(set(g for g in got if g != want))
            ok = own > 0 and not other
            print("%-16s %s %.3f um: %s %s x%d%s -> %s" % (
                r["name"], r["kind"], r["um"], tool, want, own,
                (" (also: %s)" % ", ".join(other)) if other else "", "caught" if ok else "FAULT"))
        else:
            ok = not got
            print("%-16s %s %.3f um: %s %s" % (r["name"], r["kind"], r["um"], tool,
                                               "clean" if ok else "FAULT flagged " + ", ".join(sorted(set(got)))))
        faults += not ok
    for rule, cx, cy in stray:
        print("stray marker %s at (%.3f, %.3f) um, in no probe's slot: FAULT" % (rule, cx, cy))
        faults += 1
    return faults, len(ps)


def main(argv):
    if argv[:1] == ["draw"] and len(argv) == 3:
        draw(read_cases(argv[1]), argv[2])
        return 0
    if argv[:1] == ["check"] and len(argv) == 5:
        faults, n = check(read_cases(argv[1]), argv[2], argv[3], argv[4])
        print("%s probes (%s): %d of %d as expected" % (argv[2], argv[3], n - faults, n))
        return 1 if faults else 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""28 pin_tracks: every signal pin of every cell in lef/ (the committed LEF) has a met1
rectangle that covers a met2 track x = 0.23 + 0.46 k by at least 0.13 on each side
(half a via1 landing, 0.26 wide) over at least 0.26 in y: the router reaches pins on
those tracks (docs/template.md). Every signal pin rectangle lies inside the cell's
outline (0..SIZE): a pin 0.005 outside it on any side is refused. The cover
function is first tried on rectangles just
past each limit (0.005 short on either side, 0.005 too low) and must refuse them."""
import re
import sys

sys.path.insert(0, "tests/lib")
import kit  # noqa: E402,F401  (nokit check)

OFF, PITCH, HALF, MINH, EPS = 0.23, 0.46, 0.13, 0.26, 1e-6


def covered_track(rect):
    """x of a met2 track the rect covers by HALF each side over MINH in y, else None"""
    x0, y0, x1, y1 = rect
    if y1 - y0 < MINH - EPS:
        return None
    k = 0
    while OFF + k * PITCH - HALF < x1 + EPS:
        t = OFF + k * PITCH
        if t - HALF >= x0 - EPS and t + HALF <= x1 + EPS:
            return t
        k += 1
    return None


# the limits, each side: a rect exactly at the limit passes, 0.005 past fails
cases = [((0.10, 0.0, 0.36, 0.26), 0.23), ((0.105, 0.0, 0.36, 0.26), None),
         ((0.10, 0.0, 0.355, 0.26), None), ((0.10, 0.0, 0.36, 0.255), None),
         ((0.56, 1.0, 0.82, 2.0), 0.69)]
for r, want in cases:
    got = covered_track(r)
    if (got is None) != (want is None) or (got is not None and abs(got - want) > EPS):
        print("FAIL: self-check: %s covers %s, expected %s" % (r, got, want))
        sys.exit(1)
print("self-check: a rect 0.005 short of a track's landing, or 0.005 too low, is refused")


def inside(rect, size):
    """the rect lies within the outline 0..w x 0..h"""
    x0, y0, x1, y1 = rect
    w, h = size
    return x0 >= -EPS and y0 >= -EPS and x1 <= w + EPS and y1 <= h + EPS


for r, want in (((0.0, 0.0, 1.38, 5.44), True), ((-0.005, 1.0, 0.5, 2.0), False),
                ((1.0, 1.0, 1.385, 2.0), False), ((0.1, -0.005, 0.5, 2.0), False),
                ((0.1, 1.0, 0.5, 5.445), False)):
    if inside(r, (1.38, 5.44)) != want:
        print("FAIL: self-check: %s inside 1.38 x 5.44 gave %s" % (r, not want))
        sys.exit(1)
print("self-check: a pin rect 0.005 outside the outline on any side is refused")

txt = open("lef/sky130_ufsar_rh.lef").read()
bad, n = [], 0
for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\n", txt, re.S | re.M):
    sz = re.search(r"^  SIZE (\S+) BY (\S+) ;", m.group(2), re.M)
    size = (float(sz.group(1)), float(sz.group(2)))
    for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", m.group(2), re.S | re.M):
        body = p.group(2)
        if not re.search(r"USE SIGNAL", body):
            continue
        n += 1
        layer, hits = None, []
        for line in body.splitlines():
            t = line.split()
            if t[:1] == ["LAYER"]:
                layer = t[1]
            elif t[:1] == ["RECT"]:
                if not inside(tuple(float(v) for v in t[1:5]), size):
                    bad.append("%s %s: %s RECT %s outside the outline %g x %g" %
                               (m.group(1), p.group(1), layer, " ".join(t[1:5]), *size))
            if t[:1] == ["RECT"] and layer == "met1":
                x = covered_track(tuple(float(v) for v in t[1:5]))
                if x is not None:
                    hits.append(x)
        if hits:
            print("%s %s: met2 track x = %.2f" % (m.group(1), p.group(1), hits[0]))
        else:
            bad.append("%s %s covers no met2 track" % (m.group(1), p.group(1)))
if bad or not n:
    print("\n".join("FAIL: " + b for b in bad) or "FAIL: no signal pin in lef/")
    sys.exit(1)
print("PASS: %d signal pins, each on a met2 track" % n)

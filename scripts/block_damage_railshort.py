#!/usr/bin/env python3
"""Damaged copy of a routed block's GDS: one met1 strap joining a row-middle VPWR
stripe to the row-edge VGND stripe below it, in the left die margin (outside the
core, where only the PDN stripes run).
usage: block_damage_railshort.py IN.gds OUT.gds TOP [ROW] [X]"""
import sys
import klayout.db as db

src, dst, top = sys.argv[1:4]
row = int(sys.argv[4]) if len(sys.argv) > 4 else 4
x = float(sys.argv[5]) if len(sys.argv) > 5 else 2.0
H, MID = 5.44, 2.72
ly = db.Layout(); ly.read(src)
c = ly.cell(top)
m1 = ly.layer(68, 20)
u = lambda v: int(round(v / ly.dbu))
y_gnd, y_pwr = row * H, row * H + MID
reg = db.Region(c.begin_shapes_rec(m1))
for y, what in ((y_gnd, "VGND"), (y_pwr, "VPWR")):
    probe = db.Region(db.Box(u(x), u(y) - 1, u(x + 0.5), u(y) + 1))
    if (reg & probe).is_empty():
        sys.exit(f"no met1 {what} stripe at x={x} y={y}")
c.shapes(m1).insert(db.Box(u(x), u(y_gnd), u(x + 0.5), u(y_pwr)))
ly.write(dst)
print(f"rail short: met1 {x:.2f}..{x+0.5:.2f} x {y_gnd:.2f}..{y_pwr:.2f} (VGND row edge to VPWR row middle)")

#!/usr/bin/env python3
"""Damage helper for the uniqueness check: paste a kit cell, flattened, into a copy of ours.

Usage: $PYTHON_EXE scripts/xor_paste.py OURS.gds KIT.gds KITCELL OUT.gds [X Y [ORIENT]]
  X Y in um (default 0 2.72+2.72 with ORIENT m0: the kit cell mirrored into the top half,
  its VGND on our top VGND rail at y=5.44); ORIENT one of r0 r90 r180 r270 m0 m45 m90 m135.
The kit geometry (all its layers) is flattened into our top cell, so it merges with ours.
"""
import sys
import klayout.db as db

ours, kitgds, kitcell, out = sys.argv[1:5]
x = float(sys.argv[5]) if len(sys.argv) > 5 else 0.0
y = float(sys.argv[6]) if len(sys.argv) > 6 else 5.44
orient = sys.argv[7] if len(sys.argv) > 7 else "m0"
ly = db.Layout(); ly.read(ours)
tops = list(ly.top_cells())
if len(tops) != 1:
    sys.exit("FAIL: %s has %d top cells" % (ours, len(tops)))
top = tops[0]
k = db.Layout(); k.read(kitgds)
kc = k.cell(kitcell)
if kc is None:
    sys.exit("FAIL: no %s in %s" % (kitcell, kitgds))
names = ["r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"]
i = names.index(orient)
t = db.Trans(i % 4, i >= 4, int(round(x / ly.dbu)), int(round(y / ly.dbu)))
tmp = ly.create_cell("__paste")
tmp.copy_tree(kc)                 # kit hierarchy flattened into tmp, layers mapped by number
top.insert(db.CellInstArray(tmp.cell_index(), t))
top.flatten(-1, True)             # flatten everything into our top cell, prune the helper
ly.write(out)
print("pasted %s (%s at %.3f, %.3f um) into %s -> %s" % (kitcell, orient, x, y, top.name, out))

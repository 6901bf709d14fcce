#!/usr/bin/env python3
"""merge_lef.py OUT CELL.lef ...: one library LEF from Magic's per-cell LEFs.
Keeps each MACRO block as written, sorted by name, under one header."""
import re, sys

out, srcs = sys.argv[1], sys.argv[2:]
macros = {}
for s in srcs:
    text = open(s).read()
    for m in re.finditer(r'^MACRO (\S+)\n.*?^END \1\n', text, re.S | re.M):
        if m.group(1) in macros:
            sys.exit(f"merge_lef: macro {m.group(1)} twice")
        macros[m.group(1)] = m.group(0)
    if not re.search(r'^MACRO ', text, re.M):
        sys.exit(f"merge_lef: no MACRO in {s}")
with open(out, 'w') as f:
    f.write('VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n')
    f.write('UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n')
    for name in sorted(macros):
        f.write(macros[name] + '\n')
    f.write('END LIBRARY\n')

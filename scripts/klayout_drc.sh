#!/usr/bin/env bash
# KLayout sign-off DRC with the kit deck sky130A_mr.drc.
# Usage: scripts/klayout_drc.sh GDS TOPCELL RUNDIR
# - copies GDS into RUNDIR, adding every datatype-16 (pin) shape to datatype 20
#   of the same layer (the input file is never modified);
# - runs the deck with feol/beol/offgrid on (without them it checks nothing), 1 thread;
# - prints per-rule violation counts from the .lyrdb; exit 0 only with zero violations.
set -u
if [ $# -ne 3 ]; then echo "usage: $0 GDS TOPCELL RUNDIR"; exit 2; fi
GDS=$1; TOP=$2; RUN=$3
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
PY=${PYTHON_EXE:-python3}
DECK=$PDK_ROOT/$PDK/libs.tech/klayout/drc/${PDK}_mr.drc
[ -f "$DECK" ] || { echo "nokit: no KLayout deck $DECK"; exit 1; }
[ -f "$GDS" ] || { echo "FAIL: no GDS $GDS"; exit 1; }
mkdir -p "$RUN"; RUN=$(cd "$RUN" && pwd)   # the deck resolves a relative report path against the input folder
IN=$RUN/$TOP.drcin.gds
RPT=$RUN/$TOP.lyrdb
LOG=$RUN/$TOP.klayout_drc.txt
rm -f "$IN" "$RPT" "$LOG"
t0=$(date +%s.%N)

# 1. pin datatype 16 -> 20 copy (and check the top cell exists)
"$PY" - "$GDS" "$TOP" "$IN" <<'PYEOF' || exit 1
import sys
import klayout.db as db
src, top, dst = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
if not ly.has_cell(top):
    print("FAIL: top cell %s not in %s (cells: %s)" % (top, src, ", ".join(sorted(c.name for c in ly.top_cells()))))
    sys.exit(1)
n = 0
for li in list(ly.layer_indexes()):
    info = ly.get_info(li)
    if info.datatype != 16:
        continue
    to = ly.layer(info.layer, 20)
    for c in ly.each_cell():
        for s in c.shapes(li).each():
            if s.is_text():
                continue
            c.shapes(to).insert(s); n += 1
print("pin copy: %d shapes from datatype 16 to 20" % n)
ly.write(dst)
PYEOF

# 2. the deck ($top_cell is the variable name the deck reads; thr = threads)
klayout -b -r "$DECK" -rd input="$IN" -rd top_cell="$TOP" -rd report="$RPT" \
  -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >"$LOG" 2>&1
rc=$?
t1=$(date +%s.%N)
printf 'klayout deck: %.1f s (log %s)\n' "$(echo "$t1 - $t0" | bc)" "$LOG"
if [ $rc -ne 0 ] || [ ! -s "$RPT" ]; then
  tail -n 20 "$LOG"; echo "FAIL: klayout deck exited $rc or wrote no report"; exit 1
fi
# the rule groups must really have run
for sec in "FEOL section" "BEOL section" "OFFGRID-ANGLES section"; do
  grep -q "$sec" "$LOG" || { echo "FAIL: deck log lacks '$sec' (rule group not run)"; exit 1; }
done

# 3. parse the report
"$PY" - "$RPT" "$TOP" <<'PYEOF'
import sys, collections
import xml.etree.ElementTree as ET
rpt, top = sys.argv[1:3]
root = ET.parse(rpt).getroot()
cats = [c.findtext("name") for c in root.iter("category")]
desc = {c.findtext("name"): (c.findtext("description") or "") for c in root.iter("category")}
cells = [c.findtext("name") for c in root.find("cells").iter("cell")] if root.find("cells") is not None else []
if cells and top not in cells:
    print("FAIL: report is about cells %s, not %s" % (cells, top)); sys.exit(1)
cnt = collections.Counter()
for it in root.find("items").iter("item"):
    cnt[(it.findtext("category") or "").strip("'")] += 1
print("rules in report: %d" % len(cats))
for k in sorted(cnt):
    print("  %-20s %5d  %s" % (k, cnt[k], desc.get(k, "")))
tot = sum(cnt.values())
if len(cats) < 100:
    print("FAIL: only %d rule categories in report: deck did not run its rule groups" % len(cats)); sys.exit(1)
if tot:
    print("FAIL: %d KLayout DRC violations in %s (%s)" % (tot, top, ", ".join("%s:%d" % kv for kv in sorted(cnt.items()))))
    sys.exit(1)
print("PASS: KLayout DRC clean on %s (%d rules)" % (top, len(cats)))
PYEOF

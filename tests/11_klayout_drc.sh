#!/usr/bin/env bash
# KLayout sign-off DRC (kit deck sky130A_mr.drc, feol+beol+offgrid) on the arrays built
# by make views: every array of tests/cases/arrays (each cell between taps, rows flipped and not).
# Step 0 proves the deck really checks: a GDS drawn here with a met1 gap of 0.10 um
# (rule m1.2: 0.14 um) must fail with m1.2.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"
PY=${PYTHON_EXE:-python3}
now() { date +%s.%N; }
dt() { printf '%.1f' "$(echo "$(now) - $1" | bc)"; }

# 0. deck self-check
s=$(now)
"$PY" - "$RUN/spacing_probe.gds" <<'PYEOF' || fail "could not draw the probe GDS"
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
c = ly.create_cell("spacing_probe")
m1 = ly.layer(68, 20)
c.shapes(m1).insert(db.Box(0, 0, 1000, 500))        # 1.00 x 0.50 um
c.shapes(m1).insert(db.Box(1100, 0, 2100, 500))     # 0.10 um to the right: m1.2 needs 0.14
ly.write(sys.argv[1])
PYEOF
scripts/klayout_drc.sh "$RUN/spacing_probe.gds" spacing_probe "$RUN/probe" >"$RUN/probe.txt" 2>&1
rc=$?
cat "$RUN/probe.txt"
echo "step 0 deck self-check: $(dt $s) s"
[ $rc -ne 0 ] || fail "deck passed a met1 gap of 0.10 um: the deck does not check"
grep -Eq '^  m1\.2 +[1-9]' "$RUN/probe.txt" || fail "deck failed the probe but not with m1.2"

# 1. arrays
n=0
for a in tests/cases/arrays/*.txt; do
  top=$(basename "$a" .txt); gds=$B/arrays/$top.gds; n=$((n + 1))
  [ -f "$gds" ] || fail "missing $gds (built by make views)"
  s=$(now)
  scripts/klayout_drc.sh "$gds" "$top" "$RUN/$top" >"$RUN/$top.txt" 2>&1
  rc=$?
  cat "$RUN/$top.txt"
  echo "step $top: $(dt $s) s"
  [ $rc -eq 0 ] || fail "KLayout DRC on $top: $(tail -n 1 "$RUN/$top.txt")"
done
echo "PASS: deck catches a 0.10 um met1 gap; $n arrays KLayout DRC clean"

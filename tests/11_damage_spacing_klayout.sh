#!/usr/bin/env bash
# Damage test for KLayout DRC: every build/damage/spacing/*.gds (a cell with one spacing cut
# below its rule; top cell = file name) must fail scripts/klayout_drc.sh with a violation
# of a spacing rule, while the undamaged cell build/<c>/<same name>.gds is clean.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"
now() { date +%s.%N; }
dt() { printf '%.1f' "$(echo "$(now) - $1" | bc)"; }
shopt -s nullglob
files=("$B"/damage/spacing/*.gds)
[ ${#files[@]} -gt 0 ] || fail "missing $B/damage/spacing/sky130_ufsar_rh__inv_1.gds (damaged copy from make views)"
for gds in "${files[@]}"; do
  top=$(basename "$gds" .gds)
  c=${top#sky130_ufsar_rh__}
  good=$B/$c/$top.gds
  [ -f "$good" ] || fail "missing undamaged $good"
  s=$(now)
  scripts/klayout_drc.sh "$good" "$top" "$RUN/good_$top" >"$RUN/good_$top.txt" 2>&1 \
    || { cat "$RUN/good_$top.txt"; fail "undamaged $top is not clean, the damage test proves nothing"; }
  echo "undamaged $top clean: $(dt $s) s"
  s=$(now)
  scripts/klayout_drc.sh "$gds" "$top" "$RUN/bad_$top" >"$RUN/bad_$top.txt" 2>&1
  rc=$?
  cat "$RUN/bad_$top.txt"
  echo "damaged $top: $(dt $s) s"
  [ $rc -ne 0 ] || fail "KLayout DRC passed the damaged $gds"
  sp=$(grep -E '^  [^ ]+ +[0-9]+  .*spacing' "$RUN/bad_$top.txt" | awk '{print $1":"$2}' | tr '\n' ' ' | sed 's/ $//')
  [ -n "$sp" ] || fail "damaged $top failed, but with no spacing rule: $(tail -n 1 "$RUN/bad_$top.txt")"
  echo "$top: spacing violations $sp"
done
echo "PASS: KLayout DRC reports the spacing damage ($sp) in ${#files[@]} damaged cell(s)"

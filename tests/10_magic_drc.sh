# Magic drc(full), zero errors on every abutment array (tests/cases/arrays): the
# inverter between two taps, and rows of tap/inv/inv/fill (one row flipped).
source tests/lib/common.sh
d=$1; n=0
for a in tests/cases/arrays/*.txt; do
  top=$(basename "$a" .txt); mkdir -p "$d/$top"
  ( cd "$d/$top" && GDS=$B/arrays/$top.gds TOP=$top bash "$REPO/scripts/run_magic.sh" "$REPO/scripts/magic_drc.tcl" drc.log ) || fail "magic drc did not run on $top"
  c=$(head -1 "$d/$top/drc.txt"); cat "$d/$top/drc.txt"
  echo "$top: $c"; n=$((n + c))
done
[ "$n" -eq 0 ] || fail "$n Magic DRC errors"
echo "Magic drc(full): 0 errors on $(ls tests/cases/arrays/*.txt | wc -l) arrays"

# Damage: inv_1 with a met1 spacing cut below m1.2 (tests/cases/damage/spacing.sed),
# placed between taps: Magic drc(full) must report the met1 spacing error.
source tests/lib/common.sh
d=$1
gds=$B/damage/spacing/sky130_ufsar_rh__inv_1.gds
[ -f "$gds" ] || fail "no damaged copy $gds (make views builds it)"
( cd "$d" && GDS=$gds TOP=sky130_ufsar_rh__inv_1 bash "$REPO/scripts/run_magic.sh" "$REPO/scripts/magic_drc.tcl" drc.log ) || fail "magic drc did not run"
cat "$d/drc.txt"
grep -q '(met1.2)' "$d/drc.txt" || fail "Magic missed the met1 spacing cut"
echo "Magic caught the damage: $(grep '(met1.2)' "$d/drc.txt")"

# Damage: the only contact of node A removed: the poly contact under the A pad (li stays, DRC-clean)
# (tests/cases/damage/contact.sed): LVS against the xschem schematic must fail.
source tests/lib/common.sh
d=$1
lay=$B/damage/contact/sky130_ufsar_rh__inv_1.spice
[ -f "$lay" ] || fail "no damaged copy $lay (make views builds it)"
if bash scripts/lvs.sh "$lay" sky130_ufsar_rh__inv_1 "$B/inv_1/schematic.spice" sky130_ufsar_rh__inv_1 "$d"; then
  fail "LVS matched a damaged inverter"
fi
echo "LVS caught the damage: $(grep 'Final result' "$d/lvs.out" | head -1)"

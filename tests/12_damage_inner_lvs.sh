# Damage: Y's drain-to-drain li1 link cut between the NMOS drain and the Y mcon (gap 0.18 >= li.3)
# (tests/cases/damage/inner.sed): LVS against the xschem schematic must fail.
source tests/lib/common.sh
d=$1
lay=$B/damage/inner/sky130_ufsar_rh__inv_1.spice
[ -f "$lay" ] || fail "no damaged copy $lay (make views builds it)"
if bash scripts/lvs.sh "$lay" sky130_ufsar_rh__inv_1 "$B/inv_1/schematic.spice" sky130_ufsar_rh__inv_1 "$d"; then
  fail "LVS matched a damaged inverter"
fi
echo "LVS caught the damage: $(grep 'Final result' "$d/lvs.out" | head -1)"

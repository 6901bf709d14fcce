# netgen LVS of every cell's Magic extraction against its xschem schematic.
source tests/lib/common.sh
d=$1; bad=0
for c in $(make -s -f Makefile print-CELLS); do
  bash scripts/lvs.sh "$B/$c/sky130_ufsar_rh__$c.spice" sky130_ufsar_rh__$c "$B/$c/schematic.spice" sky130_ufsar_rh__$c "$d/$c" || bad=$((bad+1))
done
[ $bad -eq 0 ] || fail "$bad cells do not match their schematics"
echo "LVS: every cell matches its xschem schematic"

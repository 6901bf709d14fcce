# LEF: the committed lef/ equals the regenerated build/views/, and every pin
# rectangle lies on a labelled shape of its layer in the cell's layout.
source tests/lib/common.sh
d=$1
for f in sky130_ufsar_rh.lef sky130_ufsar_rh.tlef; do
  diff -u "lef/$f" "$B/views/$f" > "$d/$f.diff" || { head -20 "$d/$f.diff"; fail "lef/$f differs from the regenerated one"; }
done
"${PYTHON_EXE:-python3}" scripts/lef_check.py lef/sky130_ufsar_rh.lef "$B" || fail "LEF pins are not on the layout"
grep -q "SITE sky130_ufsar_rh_site" lef/sky130_ufsar_rh.tlef || fail "no SITE in the tech LEF fragment"
echo "LEF regenerated identically; all pins on their layout shapes"

#!/usr/bin/env bash
# The test block (block/: 4 chains of every inverter and buffer, the tie cells and
# decaps, plus taps and fills) through ORFS with our platform to 6_final.gds, then sign-off of the
# merged GDS: Magic DRC drc(full) zero errors, KLayout deck zero violations,
# netgen LVS of the Magic extraction against the flow's final Verilog (and
# against block/block.v) with the cells' xschem netlists: circuits match uniquely.
source tests/lib/common.sh
RUN=$(mkdir -p "$1" && cd "$1" && pwd)
MAGICRC=$KIT/libs.tech/magic/sky130A.magicrc
VIEWS=${VIEWS:-$B/views}
for f in "$VIEWS/sky130_ufsar_rh.lef" "$VIEWS/sky130_ufsar_rh.tlef" "$VIEWS/sky130_ufsar_rh__tt_025C_1v80.lib"; do
  [ -f "$f" ] || fail "missing $f (make views)"
done

# 1. the ORFS run made by `make block` (single thread, fixed OR_SEED) in $B/block/flow
FLOW=$B/block/flow
[ -f "$FLOW/DONE" ] || fail "no routed block in $FLOW (make block)"
RES=$FLOW/results/sky130_ufsar_rh/ufsar_block/base
GDS=$RES/6_final.gds
[ -s "$GDS" ] && [ -s "$RES/6_final.v" ] || fail "flow wrote no 6_final.gds/.v"
RPT=$FLOW/reports/sky130_ufsar_rh/ufsar_block/base/5_route_drc.rpt
drt=0; [ -f "$RPT" ] && drt=$(grep -c "violation type" "$RPT")
echo "flow: $(grep -c ' sky130_ufsar_rh__tap_1 ' "$RES/6_final.def") taps, router DRC markers: $drt"
# the block uses every cell of the library (placed instances of the routed DEF); a cell
# the block cannot use yet has its row "<cell> in the routed block" in tests/unmet.tsv
missing=""
for c in $(make -s --no-print-directory print-CELLS); do
  n=$(awk '/^COMPONENTS/,/^END COMPONENTS/' "$RES/6_final.def" | grep -c " sky130_ufsar_rh__$c ")
  printf '  %-10s %3d\n' "$c" "$n"
  if [ "$n" -eq 0 ]; then
    if grep -q "^$c in the routed block	" tests/unmet.tsv; then echo "  $c: not in the block yet (tests/unmet.tsv)"
    else missing="$missing $c"; fi
  fi
done
[ -z "$missing" ] || fail "the block does not use:$missing"
[ "$drt" = 0 ] || fail "detailed router left $drt DRC violations ($RPT)"

# 2. Magic DRC, drc(full), whole hierarchy
step magic_drc "$RUN/magic_drc.log" env STEPS=drc GDS="$GDS" TOP=ufsar_block OUT="$RUN/magic" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$REPO/scripts/block_magic.tcl"
tot=$(awk '/^total/{print $2}' "$RUN/magic/drc.txt" 2>/dev/null)
[ -n "$tot" ] || fail "Magic DRC did not run ($RUN/magic_drc.log)"
read -r _ x0 y0 x1 y1 < <(grep '^bbox' "$RUN/magic/drc.txt")
[ "$(echo "${x1:-0} - ${x0:-0} > 40 && ${y1:-0} - ${y0:-0} > 40" | bc -l)" = 1 ] || fail "Magic checked a cell of bbox ${x0:-?} ${y0:-?} ${x1:-?} ${y1:-?}, not the block"
if [ "$tot" != 0 ]; then cat "$RUN/magic/drc.txt"; fail "Magic DRC drc(full): $tot errors on the block"; fi
echo "magic drc(full): 0 errors"

# 3. KLayout deck (pins 16 -> 20 copy inside the script)
step klayout_drc "$RUN/klayout_drc.txt" bash scripts/klayout_drc.sh "$GDS" ufsar_block "$RUN/klayout"
rc=$?; tail -n 3 "$RUN/klayout_drc.txt"
[ $rc -eq 0 ] || fail "KLayout DRC on the block: $(tail -n 1 "$RUN/klayout_drc.txt")"

# 4. Magic extraction (no parasitics) + netgen
step magic_ext "$RUN/magic_ext.log" env STEPS=ext GDS="$GDS" TOP=ufsar_block OUT="$RUN/magic" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$REPO/scripts/block_magic.tcl"
[ -s "$RUN/magic/ufsar_block.spice" ] || fail "Magic extraction wrote nothing ($RUN/magic_ext.log)"
step lvs_final_v - env DEF="$RES/6_final.def" bash scripts/block_lvs.sh "$RUN/magic/ufsar_block.spice" "$RES/6_final.v" "$RUN/lvs_final" \
  || fail "LVS vs 6_final.v: $(grep -m1 'Final result' "$RUN/lvs_final/lvs.txt")"
step lvs_block_v - bash scripts/block_lvs.sh "$RUN/magic/ufsar_block.spice" "$REPO/block/block.v" "$RUN/lvs_block" \
  || fail "LVS vs block/block.v: $(grep -m1 'Final result' "$RUN/lvs_block/lvs.txt")"
echo "PASS: block routed; Magic DRC 0, KLayout DRC 0, LVS match uniquely (6_final.v and block.v)"

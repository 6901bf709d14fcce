#!/usr/bin/env bash
# Damage for 41: a copy of the block's final GDS with one met1 strap joining a
# row-middle VPWR stripe to the row-edge VGND stripe (the short ORFS itself does
# not report) must fail the block LVS, with VPWR and VGND extracted as one net.
# Uses the one routed block that `make block` made (the same that 41 signs off).
source tests/lib/common.sh
RUN=$(mkdir -p "$1" && cd "$1" && pwd)
MAGICRC=$KIT/libs.tech/magic/sky130A.magicrc
RES=$B/block/flow/results/sky130_ufsar_rh/ufsar_block/base
[ -f "$B/block/flow/DONE" ] || fail "no routed block in $B/block/flow (make block)"
GDS=$RES/6_final.gds; V=$RES/6_final.v

# the undamaged copy must pass (otherwise a failure below proves nothing)
step magic_ext_ok "$RUN/ok.log" env STEPS=ext GDS="$GDS" TOP=ufsar_block OUT="$RUN/ok" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$REPO/scripts/block_magic.tcl"
step lvs_ok "$RUN/lvs_ok.txt" env DEF="$RES/6_final.def" bash scripts/block_lvs.sh "$RUN/ok/ufsar_block.spice" "$V" "$RUN/lvs_ok" \
  || fail "undamaged block does not pass LVS: $(tail -n 1 "$RUN/lvs_ok.txt")"

step damage - "${PYTHON_EXE:-python3}" scripts/block_damage_railshort.py "$GDS" "$RUN/damaged.gds" ufsar_block \
  || fail "could not make the damaged copy"
step magic_ext_damaged "$RUN/dmg.log" env STEPS=ext GDS="$RUN/damaged.gds" TOP=ufsar_block OUT="$RUN/dmg" \
  magic -dnull -noconsole -rcfile "$MAGICRC" "$REPO/scripts/block_magic.tcl"
[ -s "$RUN/dmg/ufsar_block.spice" ] || fail "Magic extraction of the damaged copy wrote nothing"
step lvs_damaged "$RUN/lvs_dmg.txt" env DEF="$RES/6_final.def" bash scripts/block_lvs.sh "$RUN/dmg/ufsar_block.spice" "$V" "$RUN/lvs_dmg"
rc=$?
[ $rc -ne 0 ] || fail "LVS passed on the block with a VPWR-VGND rail short"
# expected reason: one supply net only in the extracted top cell, and netgen says so
ports=$(awk 'tolower($1)==".subckt" && $2=="ufsar_block"{for(i=3;i<=NF;i++) print $i}' "$RUN/dmg/ufsar_block.spice" | grep -cx 'VPWR\|VGND')
[ "$ports" = 1 ] || fail "damaged extraction still has $ports separate supply ports (expected VPWR and VGND merged)"
grep -q "Netlists do not match" "$RUN/lvs_dmg/lvs.txt" || fail "netgen failed for another reason: $(grep -m1 'Final result' "$RUN/lvs_dmg/lvs.txt")"
echo "PASS: rail short VPWR-VGND caught by LVS ($(grep -m1 'Final result' "$RUN/lvs_dmg/lvs.txt"))"

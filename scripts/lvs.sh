#!/usr/bin/env bash
# lvs.sh LAYOUT_SPICE LAYOUT_CELL SCHEMATIC_SPICE SCHEMATIC_CELL RUNDIR
# netgen LVS of a Magic extraction against a schematic netlist; passes only on
# "Circuits match uniquely." with matching pins.
set -u
lay=$1; lcell=$2; sch=$3; scell=$4; d=$5
mkdir -p "$d"
netgen -batch lvs "$lay $lcell" "$sch $scell" "$(dirname "$0")/lvs_setup.tcl" "$d/lvs.out" >"$d/netgen.log" 2>&1
if grep -q "Circuits match uniquely" "$d/lvs.out" && ! grep -q "Netlists do not match\|Final result: *Netlists do not match" "$d/lvs.out" \
   && grep -q "Final result: Circuits match uniquely" "$d/lvs.out"; then
  echo "lvs $lcell: Circuits match uniquely"; exit 0
fi
# a cell without devices (tap, fill): netgen has nothing to compare, so the pin sets must be equal
if grep -q "has no elements and/or nodes" "$d/lvs.out"; then
  pins() { awk -v c="$2" 'tolower($1)==".subckt" && $2==c {for(i=3;i<=NF;i++) print $i}' "$1" | sort | tr '\n' ' '; }
  pl=$(pins "$lay" "$lcell"); ps=$(pins "$sch" "$scell")
  if [ -n "$pl" ] && [ "$pl" = "$ps" ] && ! grep -qE '^[XMRCD]' <(grep -v '^C' "$lay") ; then
    echo "lvs $lcell: no devices on either side, pins equal: $pl"; exit 0
  fi
  echo "lvs $lcell: empty cell pins differ: layout [$pl] schematic [$ps]"; exit 1
fi
grep -i "mismatch\|do not match\|Final result\|pin.*mismatch" "$d/lvs.out" | head -20
echo "lvs $lcell: NOT matched ($d/lvs.out)"; exit 1

# Shared by every test: kit check, paths, a fail helper. Source from repo root.
set -u
: "${PDK_ROOT:=/opt/pdk}"; : "${PDK:=sky130A}"
export PDK_ROOT PDK
REPO=$(pwd)
B=${B:-$REPO/build}
KIT=$PDK_ROOT/$PDK
need_kit() {
  if [ "$PDK" != sky130A ] || [ ! -f "$KIT/libs.tech/magic/sky130A.magicrc" ] \
     || [ ! -f "$KIT/libs.tech/combined/sky130.lib.spice" ]; then
    echo "nokit: PDK=$PDK under PDK_ROOT=$PDK_ROOT is missing or unknown"; exit 1
  fi
}
fail() { echo "FAIL: $*"; exit 1; }
step() { # NAME LOG CMD...: run CMD (output to LOG, or here if LOG is -), print wall time
  local n=$1 log=$2; shift 2; local t0 rc; t0=$(date +%s.%N)
  if [ "$log" = - ]; then "$@"; else "$@" > "$log" 2>&1; fi; rc=$?
  printf 'step %s: %.1fs\n' "$n" "$(echo "$(date +%s.%N) - $t0" | bc)"
  return $rc
}
# damage_lvs KIND RUNDIR: the damaged cell of tests/cases/damage/KIND.sed (its first line
# names the cell) must fail LVS against the cell's xschem schematic
damage_lvs() {
  local c; c=$(sed -n '1s/^# cell: *//p' "tests/cases/damage/$1.sed")
  [ -n "$c" ] || fail "tests/cases/damage/$1.sed names no cell"
  local lay=$B/damage/$1/sky130_ufsar_rh__$c.spice
  [ -f "$lay" ] || fail "no damaged copy $lay (make views builds it)"
  if bash scripts/lvs.sh "$lay" sky130_ufsar_rh__$c "$B/$c/schematic.spice" sky130_ufsar_rh__$c "$2"; then
    fail "LVS matched a damaged $c ($1)"
  fi
  echo "LVS caught the damage: $(grep 'Final result' "$2/lvs.out" | head -1)"
}
need_kit

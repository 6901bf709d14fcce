# A missing or unknown kit makes the tests say nokit and fail.
source tests/lib/common.sh
d=$1
for env in "PDK_ROOT=$d/no_such_root PDK=sky130A" "PDK_ROOT=$PDK_ROOT PDK=gf180mcuC"; do
  for t in tests/00_kit.sh tests/10_magic_drc.sh tests/12_lvs_cells.sh; do
    out=$(env $env bash "$t" "$d/x" 2>&1); rc=$?
    [ $rc -ne 0 ] || fail "$t passed with $env"
    echo "$out" | grep -q '^nokit' || fail "$t did not say nokit with $env: $out"
  done
done
echo "nokit said and failed for a missing root and an unknown kit"

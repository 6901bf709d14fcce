# A missing or unknown kit makes the tests say nokit and fail.
source tests/lib/common.sh
d=$1
for env in "PDK_ROOT=$d/no_such_root PDK=sky130A" "PDK_ROOT=$PDK_ROOT PDK=gf180mcuC"; do
  for t in tests/00_kit.sh tests/10_magic_drc.sh tests/12_lvs_cells.sh tests/22_lib_regen.py tests/02_pcell_check.tcl; do
    case $t in *.py) run="${PYTHON_EXE:-python3}";; *.tcl) run=tclsh;; *) run=bash;; esac
    out=$(env $env $run "$t" "$d/x" 2>&1); rc=$?
    [ $rc -ne 0 ] || fail "$t passed with $env"
    echo "$out" | grep -q '^nokit' || fail "$t did not say nokit with $env: $out"
  done
done
echo "nokit said and failed for a missing root and an unknown kit"

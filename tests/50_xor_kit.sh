#!/usr/bin/env bash
# Uniqueness vs the kit: no cell of ours (build/*/sky130_ufsar_rh__*.gds) equals a
# sky130_fd_sc_hd cell (XOR of diff/tap/poly/met1 at the origin) nor contains one at any
# offset and orientation (scripts/xor_kit.py).
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"
shopt -s nullglob
cells=("$B"/*/sky130_ufsar_rh__*.gds)
[ ${#cells[@]} -gt 0 ] || fail "no cells of ours in $B/*/ (make views)"
for c in inv_1 tap_1; do
  [ -f "$B/$c/sky130_ufsar_rh__$c.gds" ] || fail "missing $B/$c/sky130_ufsar_rh__$c.gds"
done
"${PYTHON_EXE:-python3}" scripts/xor_kit.py --out "$RUN" "${cells[@]}"

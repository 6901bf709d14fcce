#!/usr/bin/env bash
# Damage test for the uniqueness check: our inv_1 with sky130_fd_sc_hd__nand2_1 flattened
# and pasted into its top half (mirrored, its VGND on our top rail: x=0, y=5.44, m0);
# scripts/xor_kit.py must fail and name nand2_1 as contained.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"
PY=${PYTHON_EXE:-python3}
ours=$B/inv_1/sky130_ufsar_rh__inv_1.gds
[ -f "$ours" ] || fail "missing $ours (make views)"
kit=$KIT/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
[ -f "$kit" ] || { echo "nokit: $kit missing"; exit 1; }
cp "$kit" "$RUN/sky130_fd_sc_hd.gds"
mkdir -p "$RUN/damaged"
"$PY" scripts/xor_paste.py "$ours" "$RUN/sky130_fd_sc_hd.gds" sky130_fd_sc_hd__nand2_1 \
  "$RUN/damaged/sky130_ufsar_rh__inv_1.gds" 0 5.44 m0 || fail "paste failed"
"$PY" scripts/xor_kit.py --out "$RUN" --kit-gds "$RUN/sky130_fd_sc_hd.gds" \
  "$RUN/damaged/sky130_ufsar_rh__inv_1.gds" >"$RUN/xor.txt" 2>&1
rc=$?
cat "$RUN/xor.txt"
[ $rc -ne 0 ] || fail "xor_kit.py passed inv_1 with nand2_1 pasted in"
grep -q '^FOUND contained: sky130_fd_sc_hd__nand2_1 in sky130_ufsar_rh__inv_1 ' "$RUN/xor.txt" \
  || fail "xor_kit.py failed the pasted copy but did not name sky130_fd_sc_hd__nand2_1"
echo "PASS: pasted $(grep -m1 '^FOUND contained: sky130_fd_sc_hd__nand2_1' "$RUN/xor.txt" | cut -d' ' -f3-)"

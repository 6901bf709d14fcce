#!/usr/bin/env bash
# Uniqueness check (scripts/xor_kit.py) one grid off the site grid: sky130_fd_sc_hd__nand2_1
# pasted into our inv_1 (mirrored into its top half, as in test 51) at offsets 0.005 um off the
# 0.46 um site and 5.44 um row grid (x 0.005 and 0.455, y 5.445 and 5.435, and both); each
# copy must fail, naming nand2_1 at exactly the pasted offset. The unpasted inv_1 must pass.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"
PY=${PYTHON_EXE:-python3}
ours=$B/inv_1/sky130_ufsar_rh__inv_1.gds
[ -f "$ours" ] || fail "missing $ours (make views)"
kit=$KIT/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
[ -f "$kit" ] || { echo "nokit: $kit missing"; exit 1; }
cp "$kit" "$RUN/sky130_fd_sc_hd.gds"
"$PY" scripts/xor_kit.py --out "$RUN/clean" --kit-gds "$RUN/sky130_fd_sc_hd.gds" "$ours" >"$RUN/clean.txt" 2>&1 \
  || { cat "$RUN/clean.txt"; fail "xor_kit.py fails the unpasted inv_1: the damage test proves nothing"; }
echo "unpasted inv_1: $(tail -n 1 "$RUN/clean.txt")"
n=0
for xy in 0.005,5.440 0.455,5.440 0.000,5.445 0.000,5.435 0.005,5.435; do
  x=${xy%,*}; y=${xy#*,}; d=$RUN/paste_${x}_${y}; mkdir -p "$d"
  "$PY" scripts/xor_paste.py "$ours" "$RUN/sky130_fd_sc_hd.gds" sky130_fd_sc_hd__nand2_1 \
    "$d/sky130_ufsar_rh__inv_1.gds" "$x" "$y" m0 >/dev/null || fail "paste at ($x, $y) failed"
  "$PY" scripts/xor_kit.py --out "$d" --kit-gds "$RUN/sky130_fd_sc_hd.gds" "$d/sky130_ufsar_rh__inv_1.gds" >"$d/xor.txt" 2>&1
  rc=$?
  hit=$(grep -m1 "^FOUND contained: sky130_fd_sc_hd__nand2_1 in sky130_ufsar_rh__inv_1 at m0 offset ($x, $y) um" "$d/xor.txt")
  if [ $rc -eq 0 ] || [ -z "$hit" ]; then cat "$d/xor.txt"; fail "nand2_1 pasted at ($x, $y) um not found at that offset"; fi
  echo "pasted at ($x, $y): ${hit#FOUND contained: }"; n=$((n + 1))
done
echo "PASS: nand2_1 pasted one grid off the site/row grid found at all $n offsets; unpasted inv_1 clean"

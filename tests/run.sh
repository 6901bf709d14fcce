#!/usr/bin/env bash
# Runs every tests/NN_*.{sh,tcl,py} (or those named), each in build/tests/<name>/,
# in parallel, longest first; prints each result with its wall time and ends with
# "N passed, N failed".
set -u
cd "$(dirname "$0")/.."
J=${J:-$(nproc)}
# tests start their own makes (the block flow): none of the calling make's flags
unset MAKEFLAGS MAKELEVEL MFLAGS MAKEOVERRIDES
out=build/tests; mkdir -p "$out"; rm -f "$out/summary.txt"
if [ $# -gt 0 ]; then list="$*"; else list=$(ls tests/[0-9][0-9]_* | sort); fi
# long tests (block sign-off, simulation) go first
order=$( (for t in $list; do case $t in *_block*|*_sim*) echo "0 $t";; *) echo "1 $t";; esac; done) | sort -k1,1n -k2 | cut -d' ' -f2)
run_one() {
  t=$1; n=$(basename "${t%.*}"); d=build/tests/$n; rm -rf "$d"; mkdir -p "$d"
  s=$(date +%s.%N)
  case $t in
    *.sh)  bash "$t" "$d" >"$d/out.txt" 2>&1;;
    *.tcl) tclsh "$t" "$d" >"$d/out.txt" 2>&1;;
    *.py)  "${PYTHON_EXE:-python3}" "$t" "$d" >"$d/out.txt" 2>&1;;
  esac
  rc=$?; e=$(date +%s.%N)
  w=$(printf '%.1f' "$(echo "$e - $s" | bc)")
  if [ $rc -eq 0 ]; then r=PASS; else r=FAIL; fi
  printf '%s %-40s %7ss  %s\n' "$r" "$n" "$w" "$(tail -n 1 "$d/out.txt")" | tee "$d/result"
}
export -f run_one
printf '%s\n' $order | xargs -P "$J" -I{} bash -c 'run_one {}'
p=0; f=0
for t in $list; do n=$(basename "${t%.*}")
  if grep -q '^PASS' "build/tests/$n/result" 2>/dev/null; then p=$((p+1)); else f=$((f+1))
    echo "--- $n:"; tail -n 30 "build/tests/$n/out.txt" 2>/dev/null; fi
done
echo "$p passed, $f failed" | tee build/tests/summary.txt
[ $f -eq 0 ]

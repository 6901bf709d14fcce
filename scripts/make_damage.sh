#!/usr/bin/env bash
# make_damage.sh CASE OUTDIR: a damaged copy of a cell, built like the real one.
# CASE is tests/cases/damage/<kind>.sed: its first line names the cell ("# cell: inv_1"),
# the rest edits the cell's Tcl. The edit must change the source, or this fails.
set -eu
case=$(realpath "$1"); out=$2; repo=$(cd "$(dirname "$0")/.." && pwd)
cell=$(sed -n '1s/^# cell: *//p' "$case")
[ -n "$cell" ] && [ -f "$repo/cells/$cell/$cell.tcl" ] || { echo "make_damage: $case names no cell"; exit 1; }
mkdir -p "$out"; out=$(realpath "$out")
sed -f "$case" "$repo/cells/$cell/$cell.tcl" > "$out/$cell.tcl"
if cmp -s "$repo/cells/$cell/$cell.tcl" "$out/$cell.tcl"; then echo "make_damage: $case changed nothing"; exit 1; fi
cd "$out" && CELL=$cell SRC=$out/$cell.tcl REPO=$repo bash "$repo/scripts/run_magic.sh" "$repo/scripts/build_cell.tcl" build_cell.log

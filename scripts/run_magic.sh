#!/usr/bin/env bash
# run_magic.sh SCRIPT LOG: Magic in batch with the kit's rc file, in the current folder.
# Magic 8.3 may crash while exiting, after all work is written: success is judged by
# the script's own last line "ufsar: done" (written after every output), not the exit code.
set -u
script=$1; log=$2
magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc" "$script" >"$log" 2>&1 </dev/null
if grep -q '^ERROR:' "$log" || ! grep -q '^ufsar: done' "$log"; then
  grep -A20 '^ERROR:' "$log" | head -30; tail -5 "$log"; exit 1
fi
exit 0

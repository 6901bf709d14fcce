#!/usr/bin/env bash
# DRC edge probes (tests/cases/drc_probes.txt, drawn by tests/lib/drc_probes.py), Magic side:
# met1/li1/poly spacing and width one grid (0.005 um) below the rule must each be flagged by
# Magic drc(full) (scripts/magic_drc.tcl) with that rule and nothing else; the same probes at
# exactly the rule must be clean. Test 14 runs the KLayout deck on the same drawn GDS.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"; RUN=$(cd "$RUN" && pwd)
PY=${PYTHON_EXE:-python3}
"$PY" tests/lib/drc_probes.py draw tests/cases/drc_probes.txt "$RUN" || fail "could not draw the probes"
res=""
for e in fail pass; do
  mkdir -p "$RUN/magic_$e"
  step "magic_$e" - bash -c "cd '$RUN/magic_$e' && GDS='$RUN/probes_$e.gds' TOP=probes_$e bash '$REPO/scripts/run_magic.sh' '$REPO/scripts/magic_drc.tcl' drc.log" \
    || fail "magic drc did not run on probes_$e"
  cat "$RUN/magic_$e/drc.txt"
  "$PY" tests/lib/drc_probes.py check tests/cases/drc_probes.txt $e magic "$RUN/magic_$e/drc_boxes.txt" > "$RUN/check_$e.txt"
  rc=$?; cat "$RUN/check_$e.txt"
  [ $rc -eq 0 ] || fail "Magic: $(tail -n 1 "$RUN/check_$e.txt")"
  res="$res; $(tail -n 1 "$RUN/check_$e.txt")"
done
echo "PASS: Magic drc(full) edge probes${res}"

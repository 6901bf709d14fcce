#!/usr/bin/env bash
# DRC edge probes (tests/cases/drc_probes.txt, drawn by tests/lib/drc_probes.py), KLayout side:
# met1/li1/poly spacing and width one grid (0.005 um) below the rule must each be flagged by
# the kit deck (scripts/klayout_drc.sh: feol+beol+offgrid) with that rule and nothing else; the
# same probes at exactly the rule must be clean. Test 13 runs Magic on the same drawn GDS.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"; RUN=$(cd "$RUN" && pwd)
PY=${PYTHON_EXE:-python3}
"$PY" tests/lib/drc_probes.py draw tests/cases/drc_probes.txt "$RUN" || fail "could not draw the probes"
res=""
for e in fail pass; do
  step "klayout_$e" "$RUN/klayout_$e.txt" scripts/klayout_drc.sh "$RUN/probes_$e.gds" probes_$e "$RUN/klayout_$e"
  rc=$?; cat "$RUN/klayout_$e.txt"
  grep -q '^nokit' "$RUN/klayout_$e.txt" && { echo "nokit: no KLayout deck"; exit 1; }
  rpt=$RUN/klayout_$e/probes_$e.lyrdb
  [ -s "$rpt" ] || fail "the deck wrote no report for probes_$e"
  if [ $e = pass ] && [ $rc -ne 0 ]; then fail "KLayout deck failed the at-rule probes: $(tail -n 1 "$RUN/klayout_$e.txt")"; fi
  if [ $e = fail ] && [ $rc -eq 0 ]; then fail "KLayout deck passed the below-rule probes"; fi
  "$PY" tests/lib/drc_probes.py check tests/cases/drc_probes.txt $e klayout "$rpt" > "$RUN/check_$e.txt"
  rc=$?; cat "$RUN/check_$e.txt"
  [ $rc -eq 0 ] || fail "KLayout: $(tail -n 1 "$RUN/check_$e.txt")"
  res="$res; $(tail -n 1 "$RUN/check_$e.txt")"
done
echo "PASS: KLayout deck edge probes${res}"

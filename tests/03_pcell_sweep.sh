# PCell sweep: every PCell drawn alone over a grid of parameters, in one Magic run
# (scripts/pcell_sweep.tcl: MOS nfet_01v8/pfet_01v8/pfet_01v8_hvt, every W {0.42 1 5} x
# L {0.15 0.5 1} x nf 1..6 x distinct contacts pattern (all none alt alt1 edge inner), each
# in its own guard ring; rings 3 sizes each kind; via stacks 1x1..3x3 to met1/met2/met3;
# ~900 instances, about 70 s), one KLayout deck on the flat GDS,
# reported per instance (scripts/pcell_sweep_report.py): Magic drc(full) 0, KLayout 0,
# each MOS extracted to its nf x W/L, HVTP on the hvt gates only. Two instances are
# drawn past a limit without the check (ring licon pitch 0.335, via2 pitch 0.395): both
# Magic and KLayout must flag them, or the test fails.
source tests/lib/common.sh
RUN=${1:?run folder}; mkdir -p "$RUN"; RUN=$(cd "$RUN" && pwd)
PY=${PYTHON_EXE:-python3}

step magic "$RUN/magic.txt" bash -c "cd '$RUN' && REPO='$REPO' bash '$REPO/scripts/run_magic.sh' '$REPO/scripts/pcell_sweep.tcl' sweep.log" \
  || { cat "$RUN/magic.txt"; fail "Magic sweep did not run (log $RUN/sweep.log)"; }
grep '^ufsar: [0-9]* instances' "$RUN/sweep.log"

# the deck exits 1 here (the two bad instances); it must still have run every rule group
step klayout "$RUN/klayout.txt" scripts/klayout_drc.sh "$RUN/pcell_sweep.gds" pcell_sweep "$RUN/kl"
grep -q '^rules in report' "$RUN/klayout.txt" || { cat "$RUN/klayout.txt"; fail "KLayout deck did not run"; }
grep -E '^  ' "$RUN/klayout.txt"

step report "$RUN/report.txt" "$PY" scripts/pcell_sweep_report.py "$RUN" "$RUN/kl/pcell_sweep.lyrdb"
rc=$?
cat "$RUN/report.txt"
s=$(tail -n 1 "$RUN/report.txt")
[ $rc -eq 0 ] || fail "$s"
echo "PASS: $s (both DRCs flag the 2 bad ones)"

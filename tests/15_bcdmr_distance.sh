# 15 bcdmr_distance: the minimum NMOS diffusion distance between the critical components
# of bcdmr_1 (scripts/critical_distance.tcl; components cells/bcdmr_1/components.txt,
# critical pairs cells/bcdmr_1/critical_pairs.txt, found by simulation in tests/37), for
# Q=0 and Q=1. Gate: every critical pair at least FLOOR = 3.0 um apart. The report must
# equal the committed cells/bcdmr_1/critical_distance.txt.
# Just past the gate: synthetic reports at 3.000 (pass) and 2.995 (fail, for Q=0 and for
# Q=1); damaged copies of the layout (tests/cases/damage/, built by make views):
#   bcdmr_dist5nm    the master keeper KM moved to 2.995 um from the slave group KS: must fail
#   bcdmr_keepernear KM moved beside KS: must fail
source tests/lib/common.sh
RUN=$(mkdir -p "$1" && cd "$1" && pwd)
FLOOR=3.0
CELL=sky130_ufsar_rh__bcdmr_1
COMP=$REPO/cells/bcdmr_1/components.txt
PAIRS=$REPO/cells/bcdmr_1/critical_pairs.txt

# gate REPORT [A B]: 0 when the report has pair lines (of the pair A B, if given) and
# every one is at least FLOOR
gate() {
  awk -v f=$FLOOR -v a="${2:-}" -v b="${3:-}" '$1 ~ /^Q[01]$/ && (a == "" || ($2 == a && $3 == b)) {
      n++; if ($4 + 0 < f - 1e-9) bad++ } END { exit (n == 0 || bad > 0) }' "$1"
}
# measure MAGDIR NAME: run the distance script on a layout -> $RUN/NAME.txt
measure() {
  ( cd "$RUN" && REPO=$REPO MAGDIR=$1 CELL=$CELL COMPONENTS=$COMP PAIRS=$PAIRS \
      OUT=$RUN/$2.txt FLOOR=$FLOOR bash "$REPO/scripts/run_magic.sh" "$REPO/scripts/critical_distance.tcl" "$2.log" ) \
    || fail "critical_distance.tcl failed on $1 ($RUN/$2.log)"
}

# 0. the gate at its limit, on synthetic reports
printf 'Q0 A B 3.000\nQ1 A B 3.000\n' > "$RUN/at_floor.txt"
printf 'Q0 A B 2.995\nQ1 A B 3.000\n' > "$RUN/q0_short.txt"
printf 'Q0 A B 3.000\nQ1 A B 2.995\n' > "$RUN/q1_short.txt"
: > "$RUN/empty.txt"
gate "$RUN/at_floor.txt" || fail "self-check: a pair at the floor failed"
gate "$RUN/at_floor.txt" A B || fail "self-check: pair A B at the floor failed"
for r in q0_short q1_short empty; do
  gate "$RUN/$r.txt" && fail "self-check: $r passed the gate"
  gate "$RUN/$r.txt" A B && fail "self-check: $r passed the gate of pair A B"
done
printf 'Q0 A B 3.000\nQ0 C D 2.995\n' > "$RUN/other_short.txt"
gate "$RUN/other_short.txt" A B || fail "self-check: pair A B failed for another pair's distance"
echo "self-check: 3.000 passes, 2.995 fails (Q=0 and Q=1; whole report and one pair), an empty report fails"

# 1. the cell
[ -f "$B/bcdmr_1/$CELL.mag" ] || fail "no $B/bcdmr_1/$CELL.mag (make)"
measure "$B/bcdmr_1" report
grep -v '^#' "$RUN/report.txt"
diff <(grep -v '^#' "$REPO/cells/bcdmr_1/critical_distance.txt") <(grep -v '^#' "$RUN/report.txt") \
  || fail "report differs from cells/bcdmr_1/critical_distance.txt"
if ! gate "$RUN/report.txt"; then
  min=$(awk '$1 == "min" { print $3 }' "$RUN/report.txt" | sort -n | head -1)
  grep -q "^bcdmr_1 critical distance	.*	min $min um" tests/unmet.tsv \
    || fail "a critical pair is below $FLOOR um (min $min) and tests/unmet.tsv has no row with it"
  echo "below the floor: min $min um, a row of tests/unmet.tsv"
fi

# 2. damaged copies: each must fail the gate on the pair it damages (KM-KS), which the
#    cell itself passes
P1=KM; P2=KS
gate "$RUN/report.txt" $P1 $P2 || fail "the undamaged cell fails $P1-$P2: the damages prove nothing"
for k in bcdmr_dist5nm:2.995 bcdmr_keepernear:short; do
  d=${k%%:*}; want=${k#*:}
  [ -f "$B/damage/$d/$CELL.mag" ] || fail "no damaged copy $B/damage/$d (make views)"
  measure "$B/damage/$d" "$d"
  gate "$RUN/$d.txt" $P1 $P2 && fail "damaged copy $d passed the distance gate of $P1-$P2"
  # the damaged pair: exactly 2.995, or below the floor
  awk -v w=$want -v f=$FLOOR -v a=$P1 -v b=$P2 '$1 ~ /^Q[01]$/ && $2 == a && $3 == b {
      if (w == "short" ? $4 + 0 < f - 1e-9 : $4 == w) ok = 1 } END { exit !ok }' "$RUN/$d.txt" \
    || fail "$d: $P1-$P2 is not $want: $(grep " $P1 $P2 " "$RUN/$d.txt" | head -1)"
  echo "$d caught: $(grep " $P1 $P2 " "$RUN/$d.txt" | head -1)"
done
min=$(awk '$1 == "min" { print $3 }' "$RUN/report.txt" | sort -n | head -1)
echo "PASS: bcdmr_1 critical distance report as committed, min $min um (floor $FLOOR); $P1-$P2 at 2.995 um and beside each other caught"

#!/usr/bin/env bash
# OpenSTA times the block's structural netlist (block/block.v, block/block.sdc)
# with our Liberty at each corner: the worst in->out path must run through the
# 12 inverters and buffers of a chain with nonzero delay, and ss_n40C_1v60 must be slower than tt.
source tests/lib/common.sh
RUN=$1; mkdir -p "$RUN"
VIEWS=${VIEWS:-$B/views}
LIB=sky130_ufsar_rh
declare -A ARR
for k in tt_025C_1v80 ss_n40C_1v60; do
  lib=$VIEWS/${LIB}__$k.lib
  [ -f "$lib" ] || fail "missing $lib (make views)"
  cat > "$RUN/sta_$k.tcl" <<TCL
read_liberty $lib
read_verilog $REPO/block/block.v
link_design ufsar_block
read_sdc $REPO/block/block.sdc
report_checks -path_delay max -fields {cap slew} -digits 4
report_checks -path_delay min -digits 4
exit
TCL
  t0=$(date +%s.%N)
  sta -no_init -no_splash -exit "$RUN/sta_$k.tcl" > "$RUN/sta_$k.log" 2>&1 || fail "sta $k exited with error (see $RUN/sta_$k.log)"
  printf 'step sta %s: %.1fs\n' "$k" "$(echo "$(date +%s.%N) - $t0" | bc)"
  grep -qi "error" "$RUN/sta_$k.log" && fail "sta $k reported an error: $(grep -i -m1 error "$RUN/sta_$k.log")"
  # first report is the max path
  awk '/^Startpoint/{n++} n==1' "$RUN/sta_$k.log" > "$RUN/max_$k.rpt"
  ninv=$(grep -cE "\(${LIB}__(inv|buf)_[0-9]+\)" "$RUN/max_$k.rpt")
  [ "$ninv" -eq 12 ] || fail "$k: max path has $ninv inverter/buffer stages, expected 12"
  arr=$(awk '/data arrival time/{print $1; exit}' "$RUN/max_$k.rpt")
  in_d=$(awk '/input external delay/{print $1; exit}' "$RUN/max_$k.rpt")
  d=$(echo "$arr - $in_d" | bc -l)
  d=$(printf "%.4f" "$d")
  echo "$k: in->out through 12 inverters and buffers: $d ns (arrival $arr ns)"
  [ "$(echo "$d > 0" | bc -l)" = 1 ] || fail "$k: path delay $d is not positive"
  grep -q "slack (MET)" "$RUN/max_$k.rpt" || fail "$k: max path does not meet the 5 ns virtual clock"
  ARR[$k]=$d
done
[ "$(echo "${ARR[ss_n40C_1v60]} > ${ARR[tt_025C_1v80]}" | bc -l)" = 1 ] || fail "ss path (${ARR[ss_n40C_1v60]}) not slower than tt (${ARR[tt_025C_1v80]})"
echo "PASS: 12-cell chain tt ${ARR[tt_025C_1v80]} ns, ss ${ARR[ss_n40C_1v60]} ns"
